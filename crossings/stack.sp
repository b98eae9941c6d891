* Banmira headroom: Vds less PSP's vdss, in mV, for every device from a rail to nodes X, A, B and F
* Written by crossings/stack_deck.py.
.include ../benches/fixture.inc
.param vdd=1.2
.param iin_ua=-10 inject_on=0

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f
Vinj inject 0 {vdd*inject_on}
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0
Isrc 0 dac dc {iin_ua*1e-6}

.control
op
let node_x = v(iin)
let node_a = v(xdut.nodea)
let node_b = v(xdut.g2)
let node_f = v(xdut.xcore.fbin)
let vbnc = v(xdut.vbnc)
let vbpc = v(xdut.vbpc)
print node_x node_a node_b node_f vbnc vbpc
let worst = 1000
let x_sink = 1000*(abs(@n.xdut.xin.xn_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xin.xn_sink.nsg13_lv_nmos[vdss]))
if x_sink < worst
  let worst = x_sink
end
let x_to_a_common_gate = 1000*(abs(@n.xdut.xin.xn_cg.nsg13_lv_nmos[vds]) - abs(@n.xdut.xin.xn_cg.nsg13_lv_nmos[vdss]))
if x_to_a_common_gate < worst
  let worst = x_to_a_common_gate
end
let a_return_source = 1000*(abs(@n.xdut.xin.xp_ret.nsg13_lv_pmos[vds]) - abs(@n.xdut.xin.xp_ret.nsg13_lv_pmos[vdss]))
if a_return_source < worst
  let worst = a_return_source
end
let a_return_cascode = 1000*(abs(@n.xdut.xin.xp_ret_casc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xin.xp_ret_casc.nsg13_lv_pmos[vdss]))
if a_return_cascode < worst
  let worst = a_return_cascode
end
let a_feedback_copy = 1000*(abs(@n.xdut.xcore.xfb.xcopy.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfb.xcopy.nsg13_lv_pmos[vdss]))
if a_feedback_copy < worst
  let worst = a_feedback_copy
end
let a_feedback_copy_cascode = 1000*(abs(@n.xdut.xcore.xfb.xccasc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfb.xccasc.nsg13_lv_pmos[vdss]))
if a_feedback_copy_cascode < worst
  let worst = a_feedback_copy_cascode
end
let a_int1_diode_cascode = 1000*(abs(@n.xdut.xcore.xint1.xdcasc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint1.xdcasc.nsg13_lv_nmos[vdss]))
if a_int1_diode_cascode < worst
  let worst = a_int1_diode_cascode
end
let a_int1_diode = 1000*(abs(@n.xdut.xcore.xint1.xdiode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint1.xdiode.nsg13_lv_nmos[vdss]))
if a_int1_diode < worst
  let worst = a_int1_diode
end
let b_source_unit = 1000*(abs(@n.xdut.xcore.xs1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xs1.nsg13_lv_pmos[vdss]))
if b_source_unit < worst
  let worst = b_source_unit
end
let b_source_cascode = 1000*(abs(@n.xdut.xcore.xc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xc1.nsg13_lv_pmos[vdss]))
if b_source_cascode < worst
  let worst = b_source_cascode
end
let b_int1_copy_cascode = 1000*(abs(@n.xdut.xcore.xint1.xccasc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint1.xccasc.nsg13_lv_nmos[vdss]))
if b_int1_copy_cascode < worst
  let worst = b_int1_copy_cascode
end
let b_int1_copy = 1000*(abs(@n.xdut.xcore.xint1.xcopy.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint1.xcopy.nsg13_lv_nmos[vdss]))
if b_int1_copy < worst
  let worst = b_int1_copy
end
let b_int2_diode_cascode = 1000*(abs(@n.xdut.xcore.xint2.xdcasc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint2.xdcasc.nsg13_lv_nmos[vdss]))
if b_int2_diode_cascode < worst
  let worst = b_int2_diode_cascode
end
let b_int2_diode = 1000*(abs(@n.xdut.xcore.xint2.xdiode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint2.xdiode.nsg13_lv_nmos[vdss]))
if b_int2_diode < worst
  let worst = b_int2_diode
end
let f_feedback_diode = 1000*(abs(@n.xdut.xcore.xfb.xdiode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfb.xdiode.nsg13_lv_pmos[vdss]))
if f_feedback_diode < worst
  let worst = f_feedback_diode
end
let f_feedback_diode_cascode = 1000*(abs(@n.xdut.xcore.xfb.xdcasc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfb.xdcasc.nsg13_lv_pmos[vdss]))
if f_feedback_diode_cascode < worst
  let worst = f_feedback_diode_cascode
end
let f_int2_copy_cascode = 1000*(abs(@n.xdut.xcore.xint2.xccasc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint2.xccasc.nsg13_lv_nmos[vdss]))
if f_int2_copy_cascode < worst
  let worst = f_int2_copy_cascode
end
let f_int2_copy = 1000*(abs(@n.xdut.xcore.xint2.xcopy.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xint2.xcopy.nsg13_lv_nmos[vdss]))
if f_int2_copy < worst
  let worst = f_int2_copy
end
let o_output_copy = 1000*(abs(@n.xdut.xcore.xout1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xout1.nsg13_lv_nmos[vdss]))
if o_output_copy < worst
  let worst = o_output_copy
end
let o_output_cascode = 1000*(abs(@n.xdut.xout.xmcn_out.nsg13_lv_nmos[vds]) - abs(@n.xdut.xout.xmcn_out.nsg13_lv_nmos[vdss]))
if o_output_cascode < worst
  let worst = o_output_cascode
end
let o_return_unit = 1000*(abs(@n.xdut.xout.xmret.nsg13_lv_pmos[vds]) - abs(@n.xdut.xout.xmret.nsg13_lv_pmos[vdss]))
if o_return_unit < worst
  let worst = o_return_unit
end
let o_return_cascode = 1000*(abs(@n.xdut.xout.xmcp_out.nsg13_lv_pmos[vds]) - abs(@n.xdut.xout.xmcp_out.nsg13_lv_pmos[vdss]))
if o_return_cascode < worst
  let worst = o_return_cascode
end
let v_vbpc_sink = 1000*(abs(@n.xdut.xbias.xn_vbpc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xn_vbpc.nsg13_lv_nmos[vdss]))
if v_vbpc_sink < worst
  let worst = v_vbpc_sink
end
print x_sink x_to_a_common_gate a_return_source a_return_cascode a_feedback_copy a_feedback_copy_cascode a_int1_diode_cascode a_int1_diode b_source_unit b_source_cascode b_int1_copy_cascode b_int1_copy b_int2_diode_cascode b_int2_diode f_feedback_diode f_feedback_diode_cascode f_int2_copy_cascode f_int2_copy o_output_copy o_output_cascode o_return_unit o_return_cascode v_vbpc_sink
let min_margin_mv = worst
print min_margin_mv
.endc
.end
