* Launch of the test step: inject's flop, in_buf's buffer and steering switch, into node A
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/bias_gen.spice
.include ../ip/in_buf.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 100f

xbias vdd 0 iref vdd 0 0 0 0 0 0 0 0 0 0
+ vbn vbp vbpc vbnc istep istep2 ilo ihi ilevel on2 on1 on0 bias_gen
vilo ilo 0 0.5
vihi ihi 0 0.5
vilevel ilevel 0 0.6

* bench clock, 200 MHz with 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_src clk 50
cclk clk 0 10f

* inject's flop, the kit's own cell, loaded by in_buf's inject input alone
* D rises between edges, so Q rises at the edge at 22.5 ns.
vd d 0 pwl(0 0 20n 0 20.1n {vdd})
vreset reset_b 0 {vdd}
xflop inject clk d reset_b vdd 0 sg13g2_dfrbpq_1

* the DAC at iin, node A held at its level, the second step parked
rdac dac 0 1meg
cdac dac 0 100f
vpin dac iin 0
vinj2 inject2 0 0
vnodea nodea_hold 0 0.45
vmeas nodea nodea_hold 0
xin vdd 0 iin nodea vbn vbp vbpc istep inject istep2 inject2 in_buf

.control
save v(clk) v(inject) i(vmeas) v(vdd)
tran 5p 60n 10n 20p
let half = v(vdd)[0]/2
let into_a = i(vmeas)*1e6
meas tran before avg into_a from=15n to=22n
meas tran after avg into_a from=50n to=60n
let middle = (before + after)/2
meas tran clock_edge when v(clk)=half rise=1 td=20n
meas tran q_edge when v(inject)=half rise=1
meas tran step_mid when into_a=middle cross=1
let clock_to_q_ns = (q_edge - clock_edge)*1e9
let launch_ns = (step_mid - clock_edge)*1e9
let step_ua = after - before
print clock_to_q_ns launch_ns step_ua
.endc
.end
