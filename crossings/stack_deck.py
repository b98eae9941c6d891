# Writes crossings/stack.sp, the headroom deck: python3 crossings/stack_deck.py
DEVICES = [
    ("x_sink", "xin.xn_sink", "nmos"),
    ("x_to_a_common_gate", "xin.xn_cg", "nmos"),
    ("a_return_source", "xin.xp_ret", "pmos"),
    ("a_return_cascode", "xin.xp_ret_casc", "pmos"),
    ("a_feedback_copy", "xcore.xfb.xcopy", "pmos"),
    ("a_feedback_copy_cascode", "xcore.xfb.xccasc", "pmos"),
    ("a_int1_diode_cascode", "xcore.xint1.xdcasc", "nmos"),
    ("a_int1_diode", "xcore.xint1.xdiode", "nmos"),
    ("b_source_unit", "xcore.xs1", "pmos"),
    ("b_source_cascode", "xcore.xc1", "pmos"),
    ("b_int1_copy_cascode", "xcore.xint1.xccasc", "nmos"),
    ("b_int1_copy", "xcore.xint1.xcopy", "nmos"),
    ("b_int2_diode_cascode", "xcore.xint2.xdcasc", "nmos"),
    ("b_int2_diode", "xcore.xint2.xdiode", "nmos"),
    ("f_feedback_diode", "xcore.xfb.xdiode", "pmos"),
    ("f_feedback_diode_cascode", "xcore.xfb.xdcasc", "pmos"),
    ("f_int2_copy_cascode", "xcore.xint2.xccasc", "nmos"),
    ("f_int2_copy", "xcore.xint2.xcopy", "nmos"),
    ("o_output_copy", "xcore.xout1", "nmos"),
    ("o_output_cascode", "xout.xmcn_out", "nmos"),
    ("o_return_unit", "xout.xmret", "pmos"),
    ("o_return_cascode", "xout.xmcp_out", "pmos"),
    ("v_vbpc_sink", "xbias.xn_vbpc", "nmos"),
]

HEAD = """* Banmira headroom: Vds less PSP's vdss, in mV, for every device from a rail to nodes X, A, B and F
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
"""

lines = [HEAD]
for name, path, kind in DEVICES:
    device = f"@n.xdut.{path}.nsg13_lv_{kind}"
    lines.append(f"let {name} = 1000*(abs({device}[vds]) - abs({device}[vdss]))\n"
                 f"if {name} < worst\n  let worst = {name}\nend\n")
lines.append("print " + " ".join(name for name, _, _ in DEVICES) + "\n")
lines.append("let min_margin_mv = worst\nprint min_margin_mv\n.endc\n.end\n")
with open("crossings/stack.sp", "w") as deck:
    deck.write("".join(lines))
