* Banmira test sequencer in d_cosim (Icarus)

.subckt seq_cosim clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ search trim_pin2 trim_pin1 trim_pin0 trim2 trim1 trim0 search_done in_range
+ check above_level inject2 freeze_en hold
+ level7 level6 level5 level4 level3 level2 level1 level0

* Input bridges
ain [clk rst_n start above_lo above_hi above_level trim_pin0 trim_pin1 trim_pin2 search check]
+ [clk_d rst_n_d start_d above_lo_d above_hi_d above_level_d trim_pin0_d trim_pin1_d trim_pin2_d
+ search_d check_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Sequencer
* The lists take the vector bits MSB first, as din = {check, search, trim_pins[2:0],
* above_level, above_hi, above_lo, start, rst_n, clk} and dout = {level[7:0],
* in_range, search_done, hold, freeze_en, inject2, trim[2:0], test_fail, test_pass,
* test_en, inject}.
* ngspice lower-cases the path in sim_args, so the project root must be
* lower-case. A wrong path only prints "Unable to open input file" and a port
* count warning, and then the outputs stay low or the run hangs.
aseq [check_d search_d trim_pin2_d trim_pin1_d trim_pin0_d above_level_d above_hi_d above_lo_d
+ start_d rst_n_d clk_d]
+ [level7_d level6_d level5_d level4_d level3_d level2_d level1_d level0_d
+ in_range_d search_done_d hold_d freeze_en_d inject2_d trim2_d trim1_d trim0_d
+ test_fail_d test_pass_d test_en_d inject_d] seq
* The search freezes the test current at the edge that raises hold, one cycle
* after the edge that raises inject, so every launch must match silicon, not
* XSPICE's 1 ns default. The delay plus half the 50 ps output edge gives 0.22 ns,
* the typical clock-to-Q of sg13g2_dfrbpq_1, the flop of every output in the routed
* sequencer (0.221 ns rising, 0.215 ns falling at 0.1 ns clock slew and 10 fF,
* sg13g2_stdcell_typ_1p20V_25C.lib).
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=195p

* Output bridges
aout [inject_d test_en_d test_pass_d test_fail_d trim0_d trim1_d trim2_d
+ search_done_d in_range_d inject2_d freeze_en_d hold_d
+ level0_d level1_d level2_d level3_d level4_d level5_d level6_d level7_d]
+ [inject test_en test_pass test_fail trim0 trim1 trim2
+ search_done in_range inject2 freeze_en hold
+ level0 level1 level2 level3 level4 level5 level6 level7] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends seq_cosim
