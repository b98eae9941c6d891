* Banmira test sequencer in d_cosim (Icarus)

.subckt seq_cosim clk rst_n start above_lo above_hi inject test_en test_pass test_fail

* Input bridges
ain [clk rst_n start above_lo above_hi]
+ [clk_d rst_n_d start_d above_lo_d above_hi_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Sequencer
* The lists take the vector bits MSB first, as din = {above_hi, above_lo,
* start, rst_n, clk} and dout = {test_fail, test_pass, test_en, inject}.
* ngspice lower-cases the path in sim_args, so the project root must be
* lower-case. A wrong path only prints "Unable to open input file" and a port
* count warning, and then the outputs stay low or the run hangs.
aseq [above_hi_d above_lo_d start_d rst_n_d clk_d]
+ [test_fail_d test_pass_d test_en_d inject_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=10p

* Output bridges
aout [inject_d test_en_d test_pass_d test_fail_d]
+ [inject test_en test_pass test_fail] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends seq_cosim
