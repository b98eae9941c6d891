* freeze: switched-current memory of the test current and level comparator

.subckt freeze vdd vss fz_in hold ilevel above_level vbn vbp vbpc vbnc

* input level, a divider tap less one replica Vgs
* The tap sits 3% under mid-supply, which keeps fz_in under vdd - 0.45 V at +30 uA at 1.08 V.
xr_top vdd tap vss rppd w=0.5u l=196u
xr_bot tap vss vss rppd w=0.5u l=184u
xm_rep vb vb tap tap sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_rep_sink vb vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_vb vb vss cap_cmim w=4u l=4u

* J, one cascoded vbp unit
* A unit holds J over supply and resistor corner. A resistor from vdd gave half as much J
* again at fast_cold as at fast_hot, and the lag spread with it.
xm_j j_x vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm_j_casc fz_in vbpc j_x vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input: common gate into the memory diode
xm_f track vb fz_in fz_in sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xm_d d_x track vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_d_casc track vbnc d_x vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* hold switch and its dummy
* 8 um keeps the switch's share of the lag small at slow_cold, where its gate drive is least.
xm_hinv_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_hinv_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hbuf_n hold_buf hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hbuf_p hold_buf hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw track hold_b held vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The dummy's gate sits at vdd for the whole hold, and its gate current charged the held node
* by 0.044 uA in 200 ns at fast_cold. A quarter-size dummy and 2 fF of MIM from hold_buf share
* the compensation, which halves that and keeps the hold pedestal within a few uA.
xm_dummy held hold_buf held vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_comp hold_buf held cap_cmim w=1.2u l=1.2u
* The hold capacitor sets the kT/C noise of a reading: 108 fF keeps it under 0.065 uA at
* fast_cold, where the diode's gm is highest.
xc_hold held vss cap_cmim w=8.5u l=8.5u

* copy
xm_copy copy_x held vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_copy_casc ilevel vbnc copy_x vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* comparison node: fixed source, the DAC, the held copy
* The fixed source is two thirds of a vbp unit, so the pedestal (J less this source) is about
* 4 uA at every corner.
xm_fix fix_x vbp vdd vdd sg13_lv_pmos w=5.4u l=2u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.76u
xm_fix_casc ilevel vbpc fix_x vdd sg13_lv_pmos w=5.4u l=0.5u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.76u

* transimpedance inverter
* The TIA inverter and the gain inverters share one length and one P/N ratio, so every stage
* sits at the same trip point when the node balances and none has to come back from a rail.
* The PMOS clamp has its well on its source, which keeps its threshold from the body effect.
xm_tn tia ilevel vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_tp tia ilevel vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr_f tia ilevel vss rppd w=0.5u l=120u
xm_up vdd tia ilevel vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_down vss tia ilevel ilevel sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gain and output
xm_gn gain tia vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_gp gain tia vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g2n gain2 gain vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g2p gain2 gain vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_g3n gain3 gain2 vss vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_g3p gain3 gain2 vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_on above_level gain3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_op above_level gain3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 fz_in vss cparasitic c=2f
xw2 track vss cparasitic c=2f
xw3 held vss cparasitic c=1f
xw4 ilevel vss cparasitic c=2f
xw5 tia vss cparasitic c=1f
xw6 gain vss cparasitic c=1f
xw7 gain2 vss cparasitic c=1f
xw8 gain3 vss cparasitic c=1f
.ends freeze
