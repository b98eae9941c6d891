## Shared interface (three engineers build against it at once; use exactly these names and orders)
- Sequencer rtl/banmira_seq.sv gains an output `ref_code[5:0]`: the low comparator's reference current in steps of 0.25 uA (0 to 15.75 uA). It is registered, holds 40 (10 uA, the test window's low reference) at reset, in the test and whenever no search trial runs, and changes only where ref_sel changes (at trial boundaries, before each trial's settling). During a search trial it is the trial's level: parameters REF_TEST_CODE = 40, REF_SEARCH_CODE, REF_FAST_CODE, REF_SLOW_CODE (rising trials), and a falling trial uses REF_STEP_CODE - level with REF_STEP_CODE = 64 (16 uA). ref_sel stays as it is.
- rtl/banmira_seq_cosim.sv: dout grows to 18 bits, {ref_code[5:0], in_range, search_done, ref_sel[2:0], trim[2:0], test_fail, test_pass, test_en, inject} MSB first; din unchanged.
- benches/seq_cosim.inc: subckt `seq_cosim` keeps its pins in order and appends `ref_code5 ref_code4 ref_code3 ref_code2 ref_code1 ref_code0`; output bridges as today (same delays and edges).
- Top level ip/banmira.spice: `.subckt banmira vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi ref5 ref4 ref3 ref2 ref1 ref0` (ref5 is the MSB, 8 uA; ref0 the LSB, 0.25 uA; CMOS levels). bias_gen takes the same six pins (appended to its port list under the same names) and makes its `ilo` output current from them, so ilo = 0.25 uA x code. Code 40 must give today's 10 uA.
- benches/fixture.inc: `.param ref_code=40` beside trim_code, and sources Vr5..Vr0 (names vr5..vr0) that drive ref5..ref0 from it exactly as Vt2..Vt0 drive trim2..trim0; Xdut gets the six pins appended. With the defaults every existing bench gives the same results as today.
