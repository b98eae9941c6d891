* Banmira sequencer smoke test in d_cosim
.param vdd=1.2
.include ../../benches/seq_cosim.inc

* Bench clock
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50

* Reset, start and check
* The three test slots get 250 ns each, with reset released at 10 ns and start
* raised at 20 ns into the slot. The check slot starts at 750 ns.
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 240n {vdd} 240.1n 0 260n 0 260.1n {vdd}
+ 490n {vdd} 490.1n 0 510n 0 510.1n {vdd}
+ 740n {vdd} 740.1n 0 760n 0 760.1n {vdd})
vstart start 0 pwl(0 0 20n 0 20.1n {vdd} 230n {vdd} 230.1n 0
+ 270n 0 270.1n {vdd} 480n {vdd} 480.1n 0
+ 520n 0 520.1n {vdd} 730n {vdd} 730.1n 0)
vcheck check 0 pwl(0 0 770n 0 770.1n {vdd} 800n {vdd} 800.1n 0)

* Stand-in comparators
* In the first slot start is seen at the edge at 32.5 ns, so inject rises 0.22 ns
* after the edges at 72.5 ns and 172.5 ns and falls after the one at 132.5 ns,
* inject2 rises after the edge at 112.5 ns, and the verdict latches at the edge
* at 197.5 ns. The good part reads inside 5 ns after each step and above 22 uA
* only on the second step, the high part reads above 22 uA on the first step
* alone, and the slow part follows every step only after 25 ns.
vlo above_lo 0 pwl(0 0
+ 77.5n 0 77.6n {vdd} 137.5n {vdd} 137.6n 0 177.5n 0 177.6n {vdd} 200n {vdd} 200.1n 0
+ 327.5n 0 327.6n {vdd} 387.5n {vdd} 387.6n 0 427.5n 0 427.6n {vdd} 450n {vdd} 450.1n 0
+ 597.5n 0 597.6n {vdd} 657.5n {vdd} 657.6n 0 697.5n 0 697.6n {vdd} 730n {vdd} 730.1n 0)
vhi above_hi 0 pwl(0 0
+ 117.5n 0 117.6n {vdd} 137.5n {vdd} 137.6n 0
+ 327.5n 0 327.6n {vdd} 387.5n {vdd} 387.6n 0 427.5n 0 427.6n {vdd} 450n {vdd} 450.1n 0
+ 637.5n 0 637.6n {vdd} 657.5n {vdd} 657.6n 0)

* The freeze reads below every level, so the check's baseline measurement walks
* the DAC down one bit at a time and reads 0, which fails the part.
vlevel above_level 0 0

* Trim pins at code 4 for the test slots and at code 3 for the check
vt2 trim_pin2 0 pwl(0 {vdd} 740n {vdd} 740.1n 0)
vt1 trim_pin1 0 pwl(0 0 740n 0 740.1n {vdd})
vt0 trim_pin0 0 pwl(0 0 740n 0 740.1n {vdd})

xseq clk rst_n start above_lo above_hi inject test_en test_pass test_fail
+ 0 trim_pin2 trim_pin1 trim_pin0 trim2 trim1 trim0 search_done in_range
+ check above_level inject2 freeze_en hold
+ level7 level6 level5 level4 level3 level2 level1 level0
+ seq_cosim
cinject inject 0 5f
cinject2 inject2 0 5f
chold hold 0 5f
cfreeze freeze_en 0 5f
ctest test_en 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
cdone search_done 0 5f
crange in_range 0 5f
clevel7 level7 0 5f
clevel6 level6 0 5f
clevel5 level5 0 5f
clevel4 level4 0 5f
clevel3 level3 0 5f
clevel2 level2 0 5f
clevel1 level1 0 5f
clevel0 level0 0 5f

.control
save clk test_pass test_fail trim2 trim1 trim0 inject2 hold freeze_en search_done in_range
+ level7 level6 level1 level0
tran 20p 1360n
meas tran supply max v(clk)
let half = supply / 2

* Verdicts
meas tran good_pass find v(test_pass) at=220n
meas tran good_fail find v(test_fail) at=220n
meas tran high_pass find v(test_pass) at=470n
meas tran high_fail find v(test_fail) at=470n
meas tran slow_pass find v(test_pass) at=720n
meas tran slow_fail find v(test_fail) at=720n
meas tran second_step find v(inject2) at=120n
let pass_good = good_pass gt half and good_fail lt half and second_step gt half
let fail_high = high_fail gt half and high_pass lt half
let fail_slow = slow_fail gt half and slow_pass lt half

* Trim from the pins, code 4 in the test and code 3 in the check
meas tran test_code2 find v(trim2) at=100n
meas tran test_code1 find v(trim1) at=100n
meas tran test_code0 find v(trim0) at=100n
meas tran check_code2 find v(trim2) at=900n
meas tran check_code1 find v(trim1) at=900n
meas tran check_code0 find v(trim0) at=900n
let trim_from_pins = test_code2 gt half and test_code1 lt half and test_code0 lt half
+ and check_code2 lt half and check_code1 gt half and check_code0 gt half

* Level pins in the check's baseline measurement: code 128 on the first bit,
* 64 on the second and 2 on the last, then the range fail
meas tran first_bit7 find v(level7) at=855n
meas tran first_bit6 find v(level6) at=855n
meas tran first_hold find v(hold) at=855n
meas tran second_bit7 find v(level7) at=880n
meas tran second_bit6 find v(level6) at=880n
meas tran last_bit1 find v(level1) at=1035n
meas tran last_bit0 find v(level0) at=1035n
meas tran idle_bit7 find v(level7) at=700n
meas tran check_freeze find v(freeze_en) at=900n
meas tran check_done find v(search_done) at=1340n
meas tran check_range find v(in_range) at=1340n
meas tran check_fail find v(test_fail) at=1340n
let level_moves = idle_bit7 lt half and first_bit7 gt half and first_bit6 lt half and first_hold gt half
+ and second_bit7 lt half and second_bit6 gt half and last_bit1 gt half and last_bit0 lt half
+ and check_freeze gt half and check_done gt half and check_range lt half and check_fail gt half
print pass_good fail_high fail_slow trim_from_pins level_moves
.endc
.end
