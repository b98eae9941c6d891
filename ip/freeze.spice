* freeze: switched-current memory of the test current and level comparator

.subckt freeze vdd vss fz_in hold ilevel above_level vbn vbp vbpc vbnc

* input level, a divider tap less one replica Vgs
xr_top vdd tap vss rppd w=0.5u l=190u
xr_bot tap vss vss rppd w=0.5u l=190u
xm_rep vb vb tap tap sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_rep_sink vb vbn vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_vb vb vss cap_cmim w=4u l=4u

* input: common gate into the memory diode
xr_j vdd fz_in vss rppd w=0.5u l=86u
xm_f track vb fz_in fz_in sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
xm_d d_x track vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_d_casc track vbnc d_x vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* hold switch and its half-size dummy
xm_hinv_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_hinv_p hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_hbuf_n hold_buf hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_hbuf_p hold_buf hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_sw track hold_b held vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_dummy held hold_buf held vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xc_hold held vss cap_cmim w=7u l=7u

* copy
xm_copy copy_x held vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_copy_casc ilevel vbnc copy_x vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* comparison node: fixed source, the DAC, the held copy
xr_cmp vdd ilevel vss rppd w=0.5u l=138u

* transimpedance inverter
xm_tn tia ilevel vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_tp tia ilevel vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_f tia ilevel vss rppd w=0.5u l=120u
xm_up vdd tia ilevel vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_down vss tia ilevel vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gain and output
xm_gn gain tia vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_gp gain tia vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g2n gain2 gain vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g2p gain2 gain vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_g3n gain3 gain2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_g3p gain3 gain2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm_on above_level gain3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_op above_level gain3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 fz_in vss cparasitic c=2f
xw2 track vss cparasitic c=2f
xw3 held vss cparasitic c=1f
xw4 ilevel vss cparasitic c=2f
.ends freeze
