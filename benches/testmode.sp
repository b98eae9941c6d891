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

.include seq_idle.inc

* Three runs of the test, each after a reset: the idle input must PASS, and an input held at
* +8 uA (24 uA after the step) or at -8 uA (8 uA after it) must FAIL, so both limits of the
* window are exercised.
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd}
+ 800n {vdd} 800.1n 0 820n 0 820.1n {vdd})
Vstart start 0 pwl(0 0 100n 0 100.1n {vdd} 130n {vdd} 130.1n 0
+ 500n 0 500.1n {vdd} 530n {vdd} 530.1n 0 900n 0 900.1n {vdd} 930n {vdd} 930.1n 0)
Isrc 0 dac pwl(0 0 400n 0 401n 8u 800n 8u 801n -8u)

.save v(test_pass) v(test_fail) v(vdd) v(clk) v(inject) v(above_lo) v(test_en) v(above_hi)
.control
* Without a maximum step ngspice holds every step to TSTEP (20 ps). The clock edges and the
* sources carry breakpoints, and the truncation error sets the step elsewhere, so 500 ps is
* only a ceiling for the quiet spans.
tran 20p 1.2u 0 500p
wrdata testmode.dat v(clk) v(inject) v(test_en) v(above_lo) v(above_hi) v(test_pass) v(test_fail)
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

* early check margin, idle run only
* The sequencer tags the early check at E1+3, the third clock edge after the one that
* raises inject for the second step. The first synchroniser flop takes above_lo at that
* same edge, and the verdict two edges later uses that sample, so E1+3 is the deadline.
meas tran second_step when v(inject)=mid rise=2
let edge_search = second_step + 12.5n
meas tran early_edge when v(clk)=mid rise=1 td=$&edge_search
meas tran lo_at_edge find v(above_lo) at=$&early_edge

* Each search gets one forced rise (at 1 ns, or 1 ns after the idle run ends at 400 ns),
* so neither measure can fail and a missing rise shows as a time outside the window.
let idle_end = 400n
let forced_late = idle_end + 1n
let lo_before = v(above_lo)*(time gt second_step)*(time lt early_edge) + supply*(time gt 1n)*(time lt 2n)
let lo_after = v(above_lo)*(time gt early_edge)*(time lt idle_end) + supply*(time gt forced_late)
meas tran last_rise when lo_before=mid rise=last
meas tran late_rise when lo_after=mid rise=1
if lo_at_edge gt mid
  let early_margin_ns = (early_edge - last_rise)*1e9
else
  if late_rise lt idle_end
    let early_margin_ns = (early_edge - late_rise)*1e9
  else
    let early_margin_ns = -15
  end
end
print early_margin_ns
.endc
.end
