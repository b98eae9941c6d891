* Banmira test sequencer in d_cosim (Icarus)

.subckt seq_cosim clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ search trim_pin2 trim_pin1 trim_pin0 trim2 trim1 trim0 ref_sel2 ref_sel1 ref_sel0
+ search_done in_range ref_code5 ref_code4 ref_code3 ref_code2 ref_code1 ref_code0

* Input bridges
ain [clk rst_n start above_lo above_hi trim_pin0 trim_pin1 trim_pin2 search]
+ [clk_d rst_n_d start_d above_lo_d above_hi_d trim_pin0_d trim_pin1_d trim_pin2_d search_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Sequencer
* The lists take the vector bits MSB first, as din = {search, trim_pins[2:0],
* above_hi, above_lo, start, rst_n, clk} and dout = {ref_code[5:0], in_range,
* search_done, ref_sel[2:0], trim[2:0], test_fail, test_pass, test_en, inject}.
* ngspice lower-cases the path in sim_args, so the project root must be
* lower-case. A wrong path only prints "Unable to open input file" and a port
* count warning, and then the outputs stay low or the run hangs.
aseq [search_d trim_pin2_d trim_pin1_d trim_pin0_d above_hi_d above_lo_d start_d rst_n_d clk_d]
+ [ref_code5_d ref_code4_d ref_code3_d ref_code2_d ref_code1_d ref_code0_d
+ in_range_d search_done_d ref_sel2_d ref_sel1_d ref_sel0_d trim2_d trim1_d trim0_d
+ test_fail_d test_pass_d test_en_d inject_d] seq
* The search times the filter from the clock edge that launches inject, so the
* launch must match silicon, not XSPICE's 1 ns default. The delay plus half the
* 50 ps output edge gives 0.22 ns, the typical clock-to-Q of sg13g2_dfrbpq_1, the
* inject flop in the routed sequencer (0.221 ns rising, 0.215 ns falling at 0.1 ns
* clock slew and 10 fF, sg13g2_stdcell_typ_1p20V_25C.lib).
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=195p

* Output bridges
aout [inject_d test_en_d test_pass_d test_fail_d trim0_d trim1_d trim2_d
+ ref_sel0_d ref_sel1_d ref_sel2_d search_done_d in_range_d
+ ref_code0_d ref_code1_d ref_code2_d ref_code3_d ref_code4_d ref_code5_d]
+ [inject test_en test_pass test_fail trim0 trim1 trim2
+ ref_sel0 ref_sel1 ref_sel2 search_done in_range
+ ref_code0 ref_code1 ref_code2 ref_code3 ref_code4 ref_code5] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends seq_cosim
