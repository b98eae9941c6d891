* Banmira output stack: headroom at a 0.55 V load, and output current against the load with no input
.include ../benches/fixture.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

* normal mode, no input
Vinj inject 0 0
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0
Isrc 0 dac dc 0

.control
save i(vpout) v(vdd) v(xdut.copy_drain) v(xdut.xout.return_drain)
save @n.xdut.xcore.xout1.nsg13_lv_nmos[vds] @n.xdut.xcore.xout1.nsg13_lv_nmos[vdss]
save @n.xdut.xout.xmcn_out.nsg13_lv_nmos[vdss]
save @n.xdut.xout.xmret.nsg13_lv_pmos[vds] @n.xdut.xout.xmret.nsg13_lv_pmos[vdss]
save @n.xdut.xout.xmcp_out.nsg13_lv_pmos[vdss]
op

* headroom at 0.55 V, in mV over PSP's vdss
let copy_drain = v(xdut.copy_drain)
let return_drain = v(xdut.xout.return_drain)
let copy_mv = 1000*(abs(@n.xdut.xcore.xout1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xout1.nsg13_lv_nmos[vdss]))
let ncasc_vdss_mv = 1000*abs(@n.xdut.xout.xmcn_out.nsg13_lv_nmos[vdss])
let return_mv = 1000*(abs(@n.xdut.xout.xmret.nsg13_lv_pmos[vds]) - abs(@n.xdut.xout.xmret.nsg13_lv_pmos[vdss]))
let pcasc_vdss_mv = 1000*abs(@n.xdut.xout.xmcp_out.nsg13_lv_pmos[vdss])
let saturated_low_v = copy_drain + ncasc_vdss_mv/1000
let saturated_high_v = return_drain - pcasc_vdss_mv/1000
print copy_drain return_drain copy_mv ncasc_vdss_mv return_mv pcasc_vdss_mv saturated_low_v saturated_high_v

* output current against the load
let supply = v(vdd)
let top = supply - 0.35
set sweep_end = $&supply
set top_v = $&top
dc Vload 0 $sweep_end 5m
meas dc i_mid find i(vpout) at=0.55
meas dc i_low find i(vpout) at=0.35
meas dc i_high find i(vpout) at=$top_v
let shift_low_ua = (i_low - i_mid)*1e6
let shift_high_ua = (i_high - i_mid)*1e6
let iout_055_ua = i_mid*1e6
print iout_055_ua shift_low_ua shift_high_ua
.endc
.end
