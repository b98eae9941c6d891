* Low reference DAC into the window comparator: settling after a code change, and the low trip point
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/bias_gen.spice
.include ../ip/out_mirror.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 100f

* DAC pins: code 40, then 45 at 100 ns, 40 at 300 ns and 19 at 500 ns
vref5 ref5 0 dc {vdd} pwl(0 {vdd} 500n {vdd} 500.05n 0)
vref4 ref4 0 dc 0 pwl(0 0 500n 0 500.05n {vdd})
vref3 ref3 0 dc {vdd} pwl(0 {vdd} 500n {vdd} 500.05n 0)
vref2 ref2 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0)
vref1 ref1 0 dc 0 pwl(0 0 500n 0 500.05n {vdd})
vref0 ref0 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0 500n 0 500.05n {vdd})

xbias vdd 0 iref vdd 0 0 ref5 ref4 ref3 ref2 ref1 ref0 vbn vbp vbpc vbnc istep ilo_dac ihi on2 on1 on0 bias_gen
vistep istep 0 0.25
vmlo ilo_dac ilo 0

* comparator in test mode, the copy drain sunk by the bench
* 34 uA leaves about 16 uA of test current, the level that a falling trial holds while its code settles.
xout vdd 0 copy_drain iout vbp vbpc vbnc vdd ilo ihi above_lo above_hi out_mirror
icd copy_drain 0 dc 34u
vload load 0 0.55
rload iout load 500
cload iout load 200f
cdlo above_lo 0 5f
cdhi above_hi 0 5f

.control
save v(vdd) i(vmlo) v(above_lo) @n.xout.xmref_lo.nsg13_lv_nmos[ids]
save @n.xout.xmlo_sink.nsg13_lv_nmos[ids] @n.xout.xmdiff_sink.nsg13_lv_nmos[ids] @n.xout.xmdiff_source.nsg13_lv_pmos[ids]
save @n.xout.xmcp_test.nsg13_lv_pmos[ids] @n.xout.xmcn_test.nsg13_lv_nmos[ids]

* settling: the current in ilo's mirror diode, and the low threshold at comp_in
* (its sinks less the feed from the ihi - ilo path)
tran 20p 700n 0 200p
let mirror_ua = abs(@n.xout.xmref_lo.nsg13_lv_nmos[ids])*1e6
let threshold_ua = (abs(@n.xout.xmlo_sink.nsg13_lv_nmos[ids]) + abs(@n.xout.xmdiff_sink.nsg13_lv_nmos[ids]) - abs(@n.xout.xmdiff_source.nsg13_lv_pmos[ids]))*1e6
meas tran mirror_40 avg mirror_ua from=90n to=100n
meas tran mirror_45 avg mirror_ua from=290n to=300n
meas tran mirror_back avg mirror_ua from=490n to=500n
meas tran mirror_19 avg mirror_ua from=690n to=700n
meas tran threshold_45 avg threshold_ua from=290n to=300n
meas tran threshold_19 avg threshold_ua from=690n to=700n

* last sample outside 1% of the final value after each code change
let out_45 = (abs(mirror_ua - mirror_45) gt 0.01*mirror_45)*(time gt 100n)*(time lt 300n)
let out_19 = (abs(mirror_ua - mirror_19) gt 0.01*mirror_19)*(time gt 500n)
let thr_out_45 = (abs(threshold_ua - threshold_45) gt 0.01*threshold_45)*(time gt 100n)*(time lt 300n)
let thr_out_19 = (abs(threshold_ua - threshold_19) gt 0.01*threshold_19)*(time gt 500n)
let settle_45_ns = vecmax(out_45*time)*1e9 - 100
let settle_19_ns = vecmax(out_19*time)*1e9 - 500
let threshold_settle_45_ns = vecmax(thr_out_45*time)*1e9 - 100
let threshold_settle_19_ns = vecmax(thr_out_19*time)*1e9 - 500
if settle_45_ns lt 0
  let settle_45_ns = 0
end
if settle_19_ns lt 0
  let settle_19_ns = 0
end
if threshold_settle_45_ns lt 0
  let threshold_settle_45_ns = 0
end
if threshold_settle_19_ns lt 0
  let threshold_settle_19_ns = 0
end
print mirror_40 mirror_45 mirror_back mirror_19 threshold_45 threshold_19
print settle_45_ns settle_19_ns threshold_settle_45_ns threshold_settle_19_ns

* low trip point: the test current at which above_lo crosses mid-supply, against the DAC's ilo
dc icd 36u 48u 0.01u
let half = v(vdd)/2
let test_ua = (abs(@n.xout.xmcp_test.nsg13_lv_pmos[ids]) - abs(@n.xout.xmcn_test.nsg13_lv_nmos[ids]))*1e6
let ilo_ua = i(vmlo)*1e6
meas dc trip_at_40 when v(above_lo)=half
meas dc trip_40_ua find test_ua at=trip_at_40
meas dc ilo_40_ua find ilo_ua at=trip_at_40
set trip_40 = "$&trip_40_ua"
set ilo_40 = "$&ilo_40_ua"
let supply = v(vdd)[0]
set supply = "$&supply"

alter vref3 dc=0
alter vref4 dc=$supply
alter vref5 dc=0
alter vref1 dc=$supply
alter vref0 dc=$supply
dc icd 36u 48u 0.01u
let half = v(vdd)/2
let test_ua = (abs(@n.xout.xmcp_test.nsg13_lv_pmos[ids]) - abs(@n.xout.xmcn_test.nsg13_lv_nmos[ids]))*1e6
let ilo_ua = i(vmlo)*1e6
meas dc trip_at_19 when v(above_lo)=half
meas dc trip_19_ua find test_ua at=trip_at_19
meas dc ilo_19_ua find ilo_ua at=trip_at_19
set trip_19 = "$&trip_19_ua"
set ilo_19 = "$&ilo_19_ua"

alter vref3 dc=$supply
alter vref4 dc=0
alter vref5 dc=$supply
alter vref2 dc=$supply
alter vref1 dc=0
dc icd 36u 48u 0.01u
let half = v(vdd)/2
let test_ua = (abs(@n.xout.xmcp_test.nsg13_lv_pmos[ids]) - abs(@n.xout.xmcn_test.nsg13_lv_nmos[ids]))*1e6
let ilo_ua = i(vmlo)*1e6
meas dc trip_at_45 when v(above_lo)=half
meas dc trip_45_ua find test_ua at=trip_at_45
meas dc ilo_45_ua find ilo_ua at=trip_at_45
set trip_45 = "$&trip_45_ua"
set ilo_45 = "$&ilo_45_ua"

* the plots differ, so the figures travel as variables
let trip_error_40_ua = $trip_40 - $ilo_40
let trip_error_19_ua = $trip_19 - $ilo_19
let trip_error_45_ua = $trip_45 - $ilo_45
echo "trip_19_ua = $trip_19"
echo "trip_45_ua = $trip_45"
print trip_error_40_ua trip_error_19_ua trip_error_45_ua
.endc
