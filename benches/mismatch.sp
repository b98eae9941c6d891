* Banmira gain, offset and test screen of one mismatch sample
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

.include seq_idle.inc

* zero, +10 uA and -10 uA at the input, then the test sequence on the idle input
Isrc 0 dac pwl(0 0 150n 0 151n 10u 300n 10u 301n -10u 450n -10u 451n 0)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
Vstart start 0 pwl(0 0 550n 0 550.1n {vdd} 580n {vdd} 580.1n 0)

.save i(vpout) v(test_pass) v(test_fail) v(vdd)
.control
* Without a maximum step ngspice holds every step to TSTEP (20 ps). The clock edges and the
* sources carry breakpoints, and the truncation error sets the step elsewhere, so 500 ps is
* only a ceiling for the quiet spans.
tran 20p 900n 0 500p
let iout = i(vpout)
meas tran at_zero avg iout from=120n to=150n
meas tran at_plus avg iout from=270n to=300n
meas tran at_minus avg iout from=420n to=450n
let gain = (at_plus - at_minus)/20u
* A negative gain is a polarity fault and must fail the row, not read as a small error.
let gain_err_db = 20*log10(abs(gain)) + 100*(gain lt 0)
let offset_ua = at_zero*1e6

meas tran pass_v find v(test_pass) at=880n
meas tran fail_v find v(test_fail) at=880n
meas tran supply find v(vdd) at=880n
let passed = (pass_v gt supply/2) and (fail_v lt supply/2)
let in_spec = (abs(gain_err_db) le 0.7) and (abs(offset_ua) le 3)
let screen_ok = passed or (1 - in_spec)
print gain_err_db offset_ua passed screen_ok
.endc
.end
