* Banmira sequencer smoke test in d_cosim
.param vdd=1.2
.include ../../benches/seq_cosim.inc

* Bench clock
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50

* Reset and start
* Each case gets 250 ns, with reset released at 10 ns and start raised at 20 ns
* into its slot.
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 240n {vdd} 240.1n 0 260n 0 260.1n {vdd}
+ 490n {vdd} 490.1n 0 510n 0 510.1n {vdd})
vstart start 0 pwl(0 0 20n 0 20.1n {vdd} 230n {vdd} 230.1n 0
+ 270n 0 270.1n {vdd} 480n {vdd} 480.1n 0
+ 520n 0 520.1n {vdd} 730n {vdd} 730.1n 0)

* Stand-in comparator
* In the first slot start is seen at the edge at 32.5 ns, so inject rises 0.22 ns
* after the edges at 72.5 ns and 152.5 ns, falls after the one at 112.5 ns, and the
* verdict latches at the edge at 177.5 ns.
* The good part reads inside 5 ns after each step, the high part reads above
* 22 uA, and the slow part reads inside only 25 ns after a step.
vlo above_lo 0 pwl(0 0
+ 77.5n 0 77.6n {vdd} 117.5n {vdd} 117.6n 0 157.5n 0 157.6n {vdd} 180n {vdd} 180.1n 0
+ 327.5n 0 327.6n {vdd} 367.5n {vdd} 367.6n 0 407.5n 0 407.6n {vdd} 430n {vdd} 430.1n 0
+ 597.5n 0 597.6n {vdd} 617.5n {vdd} 617.6n 0 677.5n 0 677.6n {vdd} 680n {vdd} 680.1n 0)
vhi above_hi 0 pwl(0 0
+ 327.5n 0 327.6n {vdd} 367.5n {vdd} 367.6n 0 407.5n 0 407.6n {vdd} 430n {vdd} 430.1n 0)

* Trim pins at code 4, and the search unused
vt2 trim_pin2 0 {vdd}
vt1 trim_pin1 0 0
vt0 trim_pin0 0 0

xseq clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ 0 trim_pin2 trim_pin1 trim_pin0 trim2 trim1 trim0 ref_sel2 ref_sel1 ref_sel0
+ search_done in_range ref_code5 ref_code4 ref_code3 ref_code2 ref_code1 ref_code0
+ seq_cosim
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cref2 ref_sel2 0 5f
cref1 ref_sel1 0 5f
cref0 ref_sel0 0 5f
cdone search_done 0 5f
crange in_range 0 5f
cref_code5 ref_code5 0 5f
cref_code4 ref_code4 0 5f
cref_code3 ref_code3 0 5f
cref_code2 ref_code2 0 5f
cref_code1 ref_code1 0 5f
cref_code0 ref_code0 0 5f

.control
save clk test_pass test_fail trim2 trim1 trim0 ref_code5 ref_code4 ref_code3 ref_code2 ref_code1 ref_code0
tran 20p 750n
meas tran supply max v(clk)
meas tran good_pass find v(test_pass) at=220n
meas tran good_fail find v(test_fail) at=220n
meas tran high_pass find v(test_pass) at=470n
meas tran high_fail find v(test_fail) at=470n
meas tran slow_pass find v(test_pass) at=720n
meas tran slow_fail find v(test_fail) at=720n
let half = supply / 2
let pass_good = good_pass gt half and good_fail lt half
let fail_high = high_fail gt half and high_pass lt half
let fail_slow = slow_fail gt half and slow_pass lt half
meas tran code2 find v(trim2) at=100n
meas tran code1 find v(trim1) at=100n
meas tran code0 find v(trim0) at=100n
let trim_from_pins = code2 gt half and code1 lt half and code0 lt half
meas tran level5 find v(ref_code5) at=100n
meas tran level4 find v(ref_code4) at=100n
meas tran level3 find v(ref_code3) at=100n
meas tran level2 find v(ref_code2) at=100n
meas tran level1 find v(ref_code1) at=100n
meas tran level0 find v(ref_code0) at=100n
let ref_code_test = level5 gt half and level4 lt half and level3 gt half and level2 lt half and level1 lt half and level0 lt half
print pass_good fail_high fail_slow trim_from_pins ref_code_test
.endc
.end
