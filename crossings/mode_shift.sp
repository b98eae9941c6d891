* Banmira output branch current in normal and test mode, no input
.include ../benches/fixture.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

Vinj inject 0 0
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0
Isrc 0 dac dc 0

.control
save i(vpout) v(vdd) v(xdut.copy_drain) v(xdut.xout.comp_in)
save @n.xdut.xout.xmcn_out.nsg13_lv_nmos[ids] @n.xdut.xout.xmcn_test.nsg13_lv_nmos[ids]
save @n.xdut.xout.xmcp_out.nsg13_lv_pmos[ids] @n.xdut.xout.xmcp_test.nsg13_lv_pmos[ids]

* normal mode: the branch feeds iout
op
let copy_normal_ua = 1e6*(@n.xdut.xout.xmcn_out.nsg13_lv_nmos[ids] + @n.xdut.xout.xmcn_test.nsg13_lv_nmos[ids])
let return_normal_ua = 1e6*abs(@n.xdut.xout.xmcp_out.nsg13_lv_pmos[ids] + @n.xdut.xout.xmcp_test.nsg13_lv_pmos[ids])
let net_normal_ua = 1e6*i(vpout)
let drain_normal = v(xdut.copy_drain)
set copy_normal = $&copy_normal_ua
set return_normal = $&return_normal_ua
set net_normal = $&net_normal_ua
set drain_normal = $&drain_normal
print copy_normal_ua return_normal_ua net_normal_ua drain_normal

* test mode: the branch feeds the comparator
alter vten dc=$&v(vdd)
op
let copy_test_ua = 1e6*(@n.xdut.xout.xmcn_out.nsg13_lv_nmos[ids] + @n.xdut.xout.xmcn_test.nsg13_lv_nmos[ids])
let return_test_ua = 1e6*abs(@n.xdut.xout.xmcp_out.nsg13_lv_pmos[ids] + @n.xdut.xout.xmcp_test.nsg13_lv_pmos[ids])
let net_test_ua = return_test_ua - copy_test_ua
let drain_test = v(xdut.copy_drain)
let comp_in = v(xdut.xout.comp_in)
let copy_shift_ua = copy_test_ua - $copy_normal
let return_shift_ua = return_test_ua - $return_normal
let net_shift_ua = net_test_ua - $net_normal
print copy_test_ua return_test_ua net_test_ua drain_test comp_in copy_shift_ua return_shift_ua net_shift_ua
.endc
.end
