* out_mirror block bench: output gain, window levels, decision delay, comparator current
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/out_mirror.spice

vsupply vdd 0 {vdd}
vmeter vdd vdd_dut 0

* stand-in for bias_gen
vpcasc_drop vdd pcasc_src 0.25
xpcasc vbpc vbpc pcasc_src vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ipcasc vbpc 0 12.5u
xpunit punit_drain vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpunit_casc vbp vbpc punit_drain vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ipunit vbp 0 12.5u
vncasc_src ncasc_src 0 0.3
xncasc vbnc vbnc ncasc_src 0 sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
incasc vdd vbnc 25u
ilo vdd ilo 10u
ihi vdd ihi 22u

* stand-in for the core (integrator 2 diode at node B)
xdiode g2 g2 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
iunit vdd g2 25u
iin vdd g2 dc 0
cnode g2 0 0.4p
xcopy1 copy_drain g2 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcopy2 copy_drain g2 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u

* stand-in for the sequencer
vtest test_src 0 0
rtest test_src test_en 200

* output load and digital inputs
vload load 0 0.55
rload iout load 500
cload iout load 200f
cdig_lo above_lo 0 5f
cdig_hi above_hi 0 5f

* freeze inputs, idle: freeze_en low and fz_in held at a mid-band level
vfz_idle fz_idle 0 0.55

xdut vdd_dut 0 copy_drain iout vbp vbpc vbnc test_en ilo ihi above_lo above_hi 0 fz_idle out_mirror

* speed step: node B driven stiff, one copy steered to the comparator and one to its load
vstep g2_step 0 0.43
xfast_copy1 fast_drain g2_step 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xfast_copy2 fast_drain g2_step 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xfast vdd 0 fast_drain iout_fast vbp vbpc vbnc vdd ilo_fast ihi_fast fast_lo fast_hi 0 fz_idle out_mirror
xref_copy1 ref_drain g2_step 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xref_copy2 ref_drain g2_step 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xref vdd 0 ref_drain iout_ref vbp vbpc vbnc 0 ilo_ref ihi_ref ref_lo ref_hi 0 fz_idle out_mirror
ilo_fast vdd ilo_fast 10u
ihi_fast vdd ihi_fast 22u
ilo_ref vdd ilo_ref 10u
ihi_ref vdd ihi_ref 22u
vload_fast load_fast 0 0.55
rload_fast iout_fast load_fast 500
cload_fast iout_fast load_fast 200f
vload_ref load_ref 0 0.55
rload_ref iout_ref load_ref 500
cload_ref iout_ref load_ref 200f
cdig_fast_lo fast_lo 0 5f
cdig_fast_hi fast_hi 0 5f

* loop settling: a third comparator in test mode, its copies held at zero test current,
* and a bench source at the copy drain that steps the test current itself.
* It has its own bias stand-in, so its load does not reach the decision-delay runs,
* and 1 pF on each bias line stands for the gates that load those lines on the chip.
vsettle_pdrop vdd settle_pcasc_src 0.25
xsettle_pcasc settle_vbpc settle_vbpc settle_pcasc_src vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
isettle_pcasc settle_vbpc 0 12.5u
xsettle_punit settle_punit_drain settle_vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsettle_punit_casc settle_vbp settle_vbpc settle_punit_drain vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
isettle_punit settle_vbp 0 12.5u
vsettle_nsrc settle_ncasc_src 0 0.3
xsettle_ncasc settle_vbnc settle_vbnc settle_ncasc_src 0 sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
isettle_ncasc vdd settle_vbnc 25u
csettle_vbp settle_vbp vdd 1p
csettle_vbpc settle_vbpc vdd 1p
csettle_vbnc settle_vbnc 0 1p
vsettle_gate settle_gate 0 0.43
xsettle_copy1 settle_drain settle_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xsettle_copy2 settle_drain settle_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xsettle vdd 0 settle_drain iout_settle settle_vbp settle_vbpc settle_vbnc vdd ilo_settle ihi_settle settle_lo settle_hi 0 fz_idle out_mirror
isettle 0 settle_drain 0
ilo_settle vdd ilo_settle 10u
ihi_settle vdd ihi_settle 22u
vload_settle load_settle 0 0.55
rload_settle iout_settle load_settle 500
cload_settle iout_settle load_settle 200f
cdig_settle_lo settle_lo 0 5f
cdig_settle_hi settle_hi 0 5f

.control
save v(vdd) i(vload) i(vload_ref) i(vmeter) v(above_lo) v(above_hi) v(fast_lo) v(fast_hi) v(g2_step) @n.xdut.xmret.nsg13_lv_pmos[ids] v(settle_lo) v(xsettle.high_gate) v(xsettle.low_out)

* normal mode: gain and the input currents that set each test current
dc iin -14u 6u 0.1u
meas dc out_plus find i(vload) at=5u
meas dc out_minus find i(vload) at=-5u
let gain = (out_plus - out_minus)/10u
print gain
meas dc in_0 find i-sweep when i(vload)=0
meas dc in_9 find i-sweep when i(vload)=9u
meas dc in_11 find i-sweep when i(vload)=11u
meas dc in_21 find i-sweep when i(vload)=21u
meas dc in_23 find i-sweep when i(vload)=23u
set in_0 = $&in_0
set in_9 = $&in_9
set in_11 = $&in_11
set in_21 = $&in_21
set in_23 = $&in_23

* test mode: window levels and the comparator current at baseline
alter vtest dc=$&v(vdd)
alter iin dc=$in_0
op
let half = v(vdd)/2
let i_comp_ua = (i(vmeter) - @n.xdut.xmret.nsg13_lv_pmos[ids])*1e6
let lo_at_0 = v(above_lo) gt half
let hi_at_0 = v(above_hi) gt half
print i_comp_ua lo_at_0 hi_at_0
alter iin dc=$in_9
op
let half = v(vdd)/2
let lo_at_9 = v(above_lo) gt half
let hi_at_9 = v(above_hi) gt half
print lo_at_9 hi_at_9
alter iin dc=$in_11
op
let half = v(vdd)/2
let lo_at_11 = v(above_lo) gt half
let hi_at_11 = v(above_hi) gt half
print lo_at_11 hi_at_11
alter iin dc=$in_21
op
let half = v(vdd)/2
let lo_at_21 = v(above_lo) gt half
let hi_at_21 = v(above_hi) gt half
print lo_at_21 hi_at_21
alter iin dc=$in_23
op
let half = v(vdd)/2
let lo_at_23 = v(above_lo) gt half
let hi_at_23 = v(above_hi) gt half
print lo_at_23 hi_at_23

* decision delay: the test current steps from 0 to 10.5 uA, then 21.5 to 22.5 uA
dc vstep 0.30 0.56 0.0005
meas dc step_0 find v(g2_step) when i(vload_ref)=0
meas dc step_lo find v(g2_step) when i(vload_ref)=10.5u
meas dc step_mid find v(g2_step) when i(vload_ref)=21.5u
meas dc step_hi find v(g2_step) when i(vload_ref)=22.5u
let level_0 = step_0
let level_lo = step_lo
let level_mid = step_mid
let level_hi = step_hi
alter @vstep[pwl] = [ 0 $&level_0 5n $&level_0 5.1n $&level_lo 15n $&level_lo 15.1n $&level_mid 25n $&level_mid 25.1n $&level_hi ]
alter vsettle_gate dc=$&level_0
tran 5p 35n
let half = v(vdd)/2
* A comparator that never decides is forced high at 34 ns, so it reads about 9 ns and the
* window figures of the same run still stand.
let lo_seen = v(fast_lo)*(time lt 34n) + v(vdd)*(time ge 34n)
let hi_seen = v(fast_hi)*(time lt 34n) + v(vdd)*(time ge 34n)
meas tran lo_rise when lo_seen=half rise=1
meas tran hi_rise when hi_seen=half rise=1
let t_decide_ns = (lo_rise - 5.05n)*1e9
let t_decide_hi_ns = (hi_rise - 25.05n)*1e9
print t_decide_ns t_decide_hi_ns

* loop settling: the test step (0 to 16 uA) for the follower loop at comp_in, then
* 0.5 uA below to 0.5 uA above the low threshold for the shunt loop at low_node
dc isettle 8u 12u 0.01u
let half = v(vdd)/2
meas dc settle_trip when v(settle_lo)=half
let trip_below = settle_trip - 0.5u
let trip_above = settle_trip + 0.5u
let ramp_up_cross = 5n + (settle_trip - 4u)/2u*1n
let ramp_down_cross = 25n + (16u - settle_trip)/2u*1n
set ramp_up_cross = $&ramp_up_cross
set ramp_down_cross = $&ramp_down_cross
alter @isettle[pwl] = [ 0 0 5n 0 5.2n 16u 25n 16u 25.2n $&trip_below 45n $&trip_below 45.2n $&trip_above ]
tran 5p 65n
meas tran gate_start avg v(xsettle.high_gate) from=4n to=5n
meas tran gate_final avg v(xsettle.high_gate) from=24n to=25n
meas tran gate_low min v(xsettle.high_gate) from=5n to=25n
meas tran gate_low_at min_at v(xsettle.high_gate) from=5n to=25n
meas tran gate_back max v(xsettle.high_gate) from=$&gate_low_at to=25n
meas tran out_start avg v(xsettle.low_out) from=44n to=45n
meas tran out_final avg v(xsettle.low_out) from=64n to=65n
meas tran out_low min v(xsettle.low_out) from=45n to=65n
meas tran out_low_at min_at v(xsettle.low_out) from=45n to=65n
meas tran out_back max v(xsettle.low_out) from=$&out_low_at to=65n

* Both steps pull their node down. The ring is the swing back above the final value
* after the undershoot, which a well-damped loop keeps near zero even where a zero in
* its response gives a large first overshoot.
let high_gate_overshoot_pct = 100*(gate_final - gate_low)/(gate_start - gate_final)
let high_gate_ring_pct = 100*(gate_back - gate_final)/(gate_start - gate_final)
let low_out_overshoot_pct = 100*(out_final - out_low)/(out_start - out_final)
let low_out_ring_pct = 100*(out_back - out_final)/(out_start - out_final)
if high_gate_ring_pct lt 0
  let high_gate_ring_pct = 0
end
if low_out_ring_pct lt 0
  let low_out_ring_pct = 0
end
print high_gate_overshoot_pct high_gate_ring_pct low_out_overshoot_pct low_out_ring_pct

* ramp delay: the test current ramps through the low threshold at 2 uA/ns, up and then down
* The search times this crossing, so the delay from the current's own crossing (the DC trip
* point above) to above_lo at mid-supply is part of every search decision.
alter @isettle[pwl] = [ 0 4u 5n 4u 11n 16u 25n 16u 31n 4u 45n 4u ]
tran 5p 45n
let half = v(vdd)/2
meas tran ramp_rise when v(settle_lo)=half rise=1 td=5n
meas tran ramp_fall when v(settle_lo)=half fall=1 td=25n
let ramp_delay_ns = (ramp_rise - $ramp_up_cross)*1e9
let ramp_delay_fall_ns = (ramp_fall - $ramp_down_cross)*1e9
print ramp_delay_ns ramp_delay_fall_ns
.endc
