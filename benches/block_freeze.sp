* freeze block bench: sampling instant, hold droop, level decisions and noise
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/out_mirror.spice
.include ../ip/freeze.spice

vsupply vdd 0 {vdd}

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
* vbn as bias_gen makes it: a sink unit whose drain a cascode holds near in_buf's node X
incg vdd vbn 12.5u
vcg vcg 0 0.55
xnunit_casc vbn vcg vbn_x 0 sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=20u pd=20u
xnunit vbn_x vbn 0 0 sg13_lv_nmos w=16u l=8u ng=4 as=3.4p ad=3.4p ps=20u pd=20u
cvbp vbp vdd 1p
cvbpc vbpc vdd 1p
cvbnc vbnc 0 1p
cvbn vbn 0 1p

* bench clock, 200 MHz, 100 ps edges through 50 ohm; rising edges cross mid-supply at 2.5 + 5k ns
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clk_src clk 50
vreset reset_b 0 pwl(0 0 1n 0 1.05n {vdd})
* the flops take hold at the edge S = 22.5 ns
vd hold_d 0 pwl(0 0 20n 0 20.05n {vdd})

* Two freezes, each behind its own out_mirror in the freeze position and a stand-in core:
* a) the test current ramps at 2 uA/ns through 9 uA at S and goes on to 17 uA,
* b) the test current is flat at 9 uA.
* A bench source at the copy drain sets the test current, as in block_window's loop run, and
* the 0 V meters read the current that reaches fz_in. Each freeze's hold comes from a kit flop
* clocked by the bench clock and loaded only by the hold input.
* ilevel gets a cascoded PMOS unit (for the DAC's noise) plus a PWL source that sets the level,
* with 130 fF to vss, so the node carries about the DAC's 137 fF at full code. Each level ramps
* over 3.5 ns, the DAC's settling at fast_hot.
vcore_gate core_gate 0 0.43

xcopy_a1 drain_a core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcopy_a2 drain_a core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
itest_a 0 drain_a pwl(0 0 18.5n 0 26.5n 16u)
xom_a vdd 0 drain_a iout_a vbp vbpc vbnc 0 ilo_a ihi_a lo_a hi_a vdd fzo_a out_mirror
vfz_a fzo_a fz_a 0
xflop_a hold_a clk hold_d reset_b vdd 0 sg13g2_dfrbpq_1
xdac_a dac_a vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_casc_a lev_a vbpc dac_a vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ilev_a vdd lev_a dc 0
clev_a lev_a 0 130f
xfz_a vdd 0 fz_a hold_a lev_a above_a vbn vbp vbpc vbnc freeze

xcopy_b1 drain_b core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcopy_b2 drain_b core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
itest_b 0 drain_b dc 0 ac 0
xom_b vdd 0 drain_b iout_b vbp vbpc vbnc 0 ilo_b ihi_b lo_b hi_b vdd fzo_b out_mirror
vfz_b fzo_b fz_b 0
xflop_b hold_b clk hold_d reset_b vdd 0 sg13g2_dfrbpq_1
xdac_b dac_b vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_casc_b lev_b vbpc dac_b vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ilev_b vdd lev_b dc 0 ac 0
clev_b lev_b 0 130f
vmeter vdd vdd_b 0
xfz_b vdd_b 0 fz_b hold_b lev_b above_b vbn vbp vbpc vbnc freeze

* c) noise: the test current comes from a noiseless bench source, and out_mirror sits idle
* beside it (freeze_en low) only for its capacitance at fz_in, so the output branch's own
* noise stays out of the freeze's figure. Its hold input is held low (track).
itest_c 0 fz_c dc 0 ac 0
xom_c vdd 0 drain_c iout_c vbp vbpc vbnc 0 ilo_c ihi_c lo_c hi_c 0 fz_c out_mirror
xcopy_c1 drain_c core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
xcopy_c2 drain_c core_gate 0 0 sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
vhold_c hold_c 0 0
xdac_c dac_c vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_casc_c lev_c vbpc dac_c vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
ilev_c vdd lev_c dc 0 ac 0
clev_c lev_c 0 130f
xfz_c vdd 0 fz_c hold_c lev_c above_c vbn vbp vbpc vbnc freeze
ilo_c vdd ilo_c 10u
ihi_c vdd ihi_c 22u
rload_c iout_c load 500
cabove_c above_c 0 5f

* window references and loads of the idle outputs
ilo_a vdd ilo_a 10u
ihi_a vdd ihi_a 22u
ilo_b vdd ilo_b 10u
ihi_b vdd ihi_b 22u
vload load 0 0.55
rload_a iout_a load 500
rload_b iout_b load 500
clo_a lo_a 0 5f
chi_a hi_a 0 5f
clo_b lo_b 0 5f
chi_b hi_b 0 5f
cabove_a above_a 0 5f
cabove_b above_b 0 5f

.control
save all @n.xfz_a.xm_copy.nsg13_lv_nmos[ids] @n.xfz_b.xm_copy.nsg13_lv_nmos[ids] @n.xfz_b.xm_copy.nsg13_lv_nmos[gm] @n.xdac_b.nsg13_lv_pmos[ids]
* Values pass from one analysis to the next as shell variables, since a vector lives
* only in its own plot.

* unit stand-in current, which the PWL sources take back from each level
op
let dac_unit = @n.xdac_b.nsg13_lv_pmos[ids]
set dac_unit = $&dac_unit

* the bench source that gives 9 uA at fz_in, and fz_in's level from -6 to +30 uA
dc itest_b -40u 60u 0.25u
meas dc src_9 find i-sweep when i(vfz_b)=9u
meas dc fz_at_m6 find v(fz_b) when i(vfz_b)=-6u
meas dc fz_at_30 find v(fz_b) when i(vfz_b)=30u
let fz_low_v = fz_at_m6
let fz_high_v = fz_at_30
if fz_at_30 lt fz_at_m6
  let fz_low_v = fz_at_30
  let fz_high_v = fz_at_m6
end
print fz_low_v fz_high_v
set src_9 = $&src_9
let src_lo = src_9 - 0.5u
let src_hi = src_9 + 0.5u
set src_lo = $&src_lo
set src_hi = $&src_hi

* track-mode transfer at the flat level: copy current per test current, and the threshold
alter itest_b dc=$src_lo
op
let copy_lo = @n.xfz_b.xm_copy.nsg13_lv_nmos[ids]
let fz_lo = i(vfz_b)
set copy_lo = $&copy_lo
set fz_lo = $&fz_lo
alter itest_b dc=$src_hi
op
let track_gain = (@n.xfz_b.xm_copy.nsg13_lv_nmos[ids] - $copy_lo)/(i(vfz_b) - $fz_lo)
set track_gain = $&track_gain
alter itest_b dc=$src_9
op
let copy_track = @n.xfz_b.xm_copy.nsg13_lv_nmos[ids]
let i_flat = i(vfz_b)
set copy_track = $&copy_track
set i_flat = $&i_flat
dc ilev_b -12.5u 20u 0.0025u
let half = v(vdd)/2
meas dc thr_src when v(above_b)=half
meas dc copy_thr find @n.xfz_b.xm_copy.nsg13_lv_nmos[ids] when v(above_b)=half
set copy_thr = $&copy_thr
let thr_track = thr_src + $dac_unit
let pedestal_ua = (thr_track - $i_flat)*1e6
let track_gain = $track_gain
print track_gain pedestal_ua
set thr_src = $&thr_src
set thr_track = $&thr_track

* Noise of one frozen reading: the held node in track mode at the flat level times the
* copy's gm, over 1 MHz to 20 GHz (slower noise is common to the three readings of one
* decision, about 1 us apart). Instance b, fed through the output branch, shows what the
* branch's own noise would add.
alter itest_c dc=$i_flat
alter ilev_c dc=$thr_src
alter ilev_b dc=$thr_src
alter @itest_c[acmag] = 1
alter @itest_b[acmag] = 1
op
let gm_c = @n.xfz_c.xm_copy.nsg13_lv_nmos[gm]
let gm_b = @n.xfz_b.xm_copy.nsg13_lv_nmos[gm]
set gm_c = $&gm_c
set gm_b = $&gm_b
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
noise v(xfz_c.held) itest_c dec 20 1meg 20g
let frozen = onoise_total*$gm_c
set frozen = $&frozen
noise v(xfz_b.held) itest_b dec 20 1meg 20g
let with_branch = onoise_total*$gm_b
set with_branch = $&with_branch
alter @itest_c[acmag] = 0
alter @itest_b[acmag] = 0

* The decision's own noise: the comparison node in hold, where the copy's gate no longer
* follows the test path, over the node's transimpedance. It holds the fixed source, the DAC
* stand-in, the copy's own channel and the comparator.
alter vhold_c dc=$vdd_now
op
noise v(lev_c) ilev_c dec 20 1meg 20g
let compare_v = onoise_total
set compare_v = $&compare_v
alter @ilev_c[acmag] = 1
ac lin 1 1meg 1meg
let zn_ohm = mag(v(lev_c))
set zn_ohm = $&zn_ohm
alter @ilev_c[acmag] = 0
alter vhold_c dc=0
let noise_ua = $frozen*1e6
let decision_noise_ua = $compare_v/zn_ohm*1e6
let noise_branch_ua = sqrt(abs($with_branch^2 - $frozen^2))*1e6
print noise_ua decision_noise_ua noise_branch_ua zn_ohm

* First run: both levels at the track-mode threshold (a's 1 uA lower, near its ramp's
* held value), so each comparison node sits near its decision voltage while the held copy
* current is read after S.
let src_ramp = $src_9 - 8u
let src_ramp_end = $src_9 + 8u
set src_ramp = $&src_ramp
set src_ramp_end = $&src_ramp_end
alter @itest_a[pwl] = [ 0 $src_ramp 18.5n $src_ramp 26.5n $src_ramp_end ]
let lev_a0 = $thr_src - 1u
set lev_a0 = $&lev_a0
alter ilev_a dc=$lev_a0
alter ilev_b dc=$thr_src
tran 5p 42n
let half = v(vdd)/2
meas tran t_edge when v(clk)=half rise=5
meas tran held_a avg @n.xfz_a.xm_copy.nsg13_lv_nmos[ids] from=37n to=41n
meas tran held_b avg @n.xfz_b.xm_copy.nsg13_lv_nmos[ids] from=37n to=41n
meas tran supply_track avg i(vmeter) from=10n to=20n
let supply_ua = supply_track*1e6
print supply_ua

* sampling instant: the ramp's held current less the flat one's, in test current,
* read back on the ramp that actually reached fz_in
let ramp_equiv = $i_flat + (held_a - held_b)/$track_gain
meas tran t_equiv when i(vfz_a)=ramp_equiv
let instant_ns = (t_equiv - t_edge)*1e9
print instant_ns

* Second run: decisions and droop. Each level launches 0.22 ns after a clock edge and is
* read four cycles later, a quarter code (0.03 uA) below or above each threshold and
* reached from the far ends of the range (benches/freeze.py holds the schedule).
* The threshold in hold is the track-mode one moved by the change of the copy's current,
* because every other current at the comparison node depends only on its voltage.
let thr_a = $thr_src + held_a - $copy_thr
let thr_b = $thr_src + held_b - $copy_thr
let below_a = thr_a - 0.03u
let above_a = thr_a + 0.03u
let below_b = thr_b - 0.03u
let above_b = thr_b + 0.03u
print thr_a thr_b
let top = 31.875u - $dac_unit
let bottom = 0 - $dac_unit
set below_a = $&below_a
set above_a = $&above_a
set below_b = $&below_b
set above_b = $&above_b
set top = $&top
set bottom = $&bottom
alter @ilev_a[pwl] = [ 0 $top 20.22n $top 23.72n $below_a 42.72n $below_a 46.22n $top 62.72n $top 66.22n $below_a 82.72n $below_a 86.22n $bottom 102.72n $bottom 106.22n $above_a 122.72n $above_a 126.22n $top 142.72n $top 146.22n $above_a 162.72n $above_a 166.22n $bottom 182.72n $bottom 186.22n $below_a 202.72n $below_a 206.22n $above_a 222.72n $above_a 226.22n $below_a 242.72n $below_a 246.22n $bottom 262.72n $bottom 266.22n $above_a 282.72n $above_a 286.22n $below_a ]
alter @ilev_b[pwl] = [ 0 $top 20.22n $top 23.72n $below_b 42.72n $below_b 46.22n $top 62.72n $top 66.22n $below_b 82.72n $below_b 86.22n $bottom 102.72n $bottom 106.22n $above_b 122.72n $above_b 126.22n $top 142.72n $top 146.22n $above_b 162.72n $above_b 166.22n $bottom 182.72n $bottom 186.22n $below_b 202.72n $below_b 206.22n $above_b 222.72n $above_b 226.22n $below_b 242.72n $below_b 246.22n $bottom 262.72n $bottom 266.22n $above_b 282.72n $above_b 286.22n $below_b ]
tran 5p 310n
set wr_singlescale
set wr_vecnames
wrdata decisions.dat v(above_a) v(above_b) v(vdd)

* droop: the held copy current 10 ns after S and 200 ns later, both just below the
* threshold, so the comparison node sits at its decision voltage
meas tran start_a find @n.xfz_a.xm_copy.nsg13_lv_nmos[ids] at=32.5n
meas tran end_a find @n.xfz_a.xm_copy.nsg13_lv_nmos[ids] at=232.5n
meas tran start_b find @n.xfz_b.xm_copy.nsg13_lv_nmos[ids] at=32.5n
meas tran end_b find @n.xfz_b.xm_copy.nsg13_lv_nmos[ids] at=232.5n
let droop_a = abs(end_a - start_a)/$track_gain
let droop_b = abs(end_b - start_b)/$track_gain
let droop_ua = droop_a*1e6
if droop_b gt droop_a
  let droop_ua = droop_b*1e6
end
print droop_ua
.endc
