* out_mirror: output cascodes and return, test and freeze steering, window comparator
.subckt out_mirror vdd vss copy_drain iout vbp vbpc vbnc test_en ilo ihi above_lo above_hi freeze_en fz_in

* output copy cascodes
* The x2 copy itself sits in the core, in one array with integrator 2's diode.
* Cascodes keep the unit's density, so vbnc holds copy_drain at the integrator drains' level.
xmcn_out iout gate_n_out copy_drain vss sg13_lv_nmos w=19.2u l=0.5u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
xmcn_test comp_in gate_n_test copy_drain vss sg13_lv_nmos w=19.2u l=0.5u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
* The freeze cascodes put their drains on the outer fingers, so the branch nodes
* see the smaller inner diffusions.
xmcn_fz fz_in gate_n_fz copy_drain vss sg13_lv_nmos w=19.2u l=0.5u ng=4 as=3.648p ad=5.088p ps=20.72u pd=30.92u

* return, four PMOS bias units (2 I_U)
* 1.25% over four units, to match the core's output copy, which runs 1.3% over two units.
xmret return_drain vbp vdd vdd sg13_lv_pmos w=32.4u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmcp_out iout gate_p_out return_drain vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmcp_test comp_in gate_p_test return_drain vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmcp_fz fz_in gate_p_fz return_drain vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.08p ad=7.28p ps=35.04u pd=43.64u

* test_en buffer
xmbuf1n test_bar test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuf1p test_bar test_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmbuf2n test_on test_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuf2p test_on test_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* freeze_en buffer
xmfbuf1n fz_bar freeze_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfbuf1p fz_bar freeze_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfbuf2n fz_on fz_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfbuf2p fz_on fz_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output select, high while neither enable is
xmoff_n1 out_off test_bar off_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_n2 off_mid fz_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_p1 out_off test_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmoff_p2 out_off fz_bar vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmon_n out_on out_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmon_p out_on out_off vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cascode gate switches
* Every unselected cascode gate is tied to its rail, so each idle path is off in every mode.
xmsw1n gate_n_out out_on vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw1p gate_n_out out_off vbnc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw1d gate_n_out out_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw2n gate_n_test test_on vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw2p gate_n_test test_bar vbnc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw2d gate_n_test test_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw3n gate_p_out out_on vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw3p gate_p_out out_off vbpc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw3u gate_p_out out_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw4n gate_p_test test_on vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw4p gate_p_test test_bar vbpc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw4u gate_p_test test_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw5n gate_n_fz fz_on vbnc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw5p gate_n_fz fz_bar vbnc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw5d gate_n_fz fz_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw6n gate_p_fz fz_on vbpc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw6p gate_p_fz fz_bar vbpc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw6u gate_p_fz fz_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference mirrors
* Long mirror devices (144 um2 each) for about 0.2% matching. Every mirror device is
* cascoded from vbnc or vbpc, so diodes and copies sit at the same Vds.
* The ihi pin node splits off ilo, and its diode carries only ihi - ilo (12 uA).
xmref_lo ref_lo_casc ilo vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmref_lo_casc ilo vbnc ref_lo_casc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlo_diff lo_diff_casc ilo vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmlo_diff_casc ihi vbnc lo_diff_casc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlo_sink lo_sink_casc ilo vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmlo_sink_casc comp_in vbnc lo_sink_casc vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmref_diff ref_diff_casc ihi vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmref_diff_casc ihi vbnc ref_diff_casc vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmdiff_sink diff_sink_casc ihi vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmdiff_sink_casc comp_in vbnc diff_sink_casc vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmdiff_turn diff_turn_casc ihi vss vss sg13_lv_nmos w=12u l=12u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmdiff_turn_casc diff_diode vbnc diff_turn_casc vss sg13_lv_nmos w=4.8u l=0.5u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xmdiff_diode diff_diode_casc diff_diode vdd vdd sg13_lv_pmos w=20u l=5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmdiff_diode_casc diff_diode vbpc diff_diode_casc vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmdiff_source diff_casc diff_diode vdd vdd sg13_lv_pmos w=20u l=5u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmdiff_casc low_node vbpc diff_casc vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* high threshold at the input node
* comp_in sinks 22 uA. A deficit is fed from low_node through the NMOS follower,
* a surplus is dumped through the PMOS follower, and high_gate swings between them.
* The MOS capacitor on high_gate damps this loop, which the faster low-side
* inverters would otherwise leave ringing at fast_cold.
xmhi_amp high_gate comp_in vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhi_load high_gate vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhi_feed low_node high_gate comp_in vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhi_dump vss high_gate comp_in vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhi_damp vss high_gate vss vss sg13_lv_nmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low threshold amplifier
* low_node gets 12 uA less the follower current, so its net current is I_T - 10 uA.
* A shunt-feedback inverter holds low_node near its trip point, and a replica
* inverter on low_out sets the decision. The clamps take currents above a few uA.
* The inverters use a 0.25 um PMOS for speed. The NMOS sets most of the trip-point
* mismatch, so it gets the area (2.6/0.45 um).
xmlo_invn low_out low_node vss vss sg13_lv_nmos w=2.6u l=0.45u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmlo_invp low_out low_node vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrlo_fb low_out low_node vss rppd w=0.5u l=128u
xmlo_up vdd low_out low_node vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlo_down vss low_out low_node vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlo_gainn low_sense low_out vss vss sg13_lv_nmos w=2.6u l=0.45u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmlo_gainp low_sense low_out vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output buffers
* The first high-side inverter is skewed to trip near 0.35 V, in the middle of
* the followers' dead zone, so neither follower conducts at the decision.
xmhb1n high1 high_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhb1p high1 high_gate vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhb2n high2 high1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhb2p high2 high1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmhb3n above_hi high2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhb3p above_hi high2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmlb1n low1 low_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmlb1p low1 low_sense vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmlb2n above_lo low1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb2p above_lo low1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire loads
xw1 copy_drain vss cparasitic c=2f
xw2 return_drain vss cparasitic c=2f
xw3 comp_in vss cparasitic c=2f
xw8 fz_in vss cparasitic c=2f
xw4 high_gate vss cparasitic c=2f
xw5 low_node vss cparasitic c=2f
xw6 low_out vss cparasitic c=2f
xw7 low_sense vss cparasitic c=2f
.ends out_mirror
