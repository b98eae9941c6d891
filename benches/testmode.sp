* Banmira production test, sequencer in co-simulation
.include fixture.inc
.include seq_cosim.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

* bench clock, 200 MHz with 100 ps edges through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk clk_src clk 50
Cclk clk 0 10f

Xseq clk rst_n start above_lo above_hi inject test_en test_pass test_fail seq_cosim
Cpass test_pass 0 5f
Cfail test_fail 0 5f

* Three runs of the test, each after a reset: the idle input must PASS, and an input held at
* +8 uA (24 uA after the step) or at -8 uA (8 uA after it) must FAIL, so both limits of the
* window are exercised.
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd}
+ 800n {vdd} 800.1n 0 820n 0 820.1n {vdd})
Vstart start 0 pwl(0 0 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0
+ 500n 0 500.1n {vdd} 530n {vdd} 530.1n 0 900n 0 900.1n {vdd} 930n {vdd} 930.1n 0)
Isrc 0 dac pwl(0 0 400n 0 401n 8u 800n 8u 801n -8u)

.save v(test_pass) v(test_fail) v(vdd)
.control
tran 20p 1.2u
meas tran pass_a find v(test_pass) at=380n
meas tran fail_a find v(test_fail) at=380n
meas tran pass_b find v(test_pass) at=780n
meas tran fail_b find v(test_fail) at=780n
meas tran pass_c find v(test_pass) at=1180n
meas tran fail_c find v(test_fail) at=1180n
meas tran supply find v(vdd) at=380n
let mid = supply/2
let idle_pass = (pass_a gt mid) and (fail_a lt mid)
let high_fail = (fail_b gt mid) and (pass_b lt mid)
let low_fail = (fail_c gt mid) and (pass_c lt mid)
let pass = idle_pass and high_fail and low_fail
print idle_pass high_fail low_fail pass
.endc
.end
