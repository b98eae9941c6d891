* in_buf: common-gate input buffer with bias sink, return source and step steering

.subckt in_buf vdd vss iin nodea vbn vbp vbpc istep inject istep2 inject2

* CG gate bias at I_U / 4, W/L sets node X near 0.25 V
Xp_vcg vcg_mid vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_vcg_casc vcg vbpc vcg_mid vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xn_vcg vcg vcg vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common-gate device at 2.5 I_U, wide for gm + gmb near 1.4 mS, short for a small Cgs
Xn_cg nodea vcg iin vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u

* bias sink at node X, five units, L = 8u to clear the knee at 0.25 V
Xn_sink iin vbn vss vss sg13_lv_nmos w=80u l=8u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* return source into node A, five PMOS bias units
* 0.75% over five units, for the 0.25 uA that node X loses into the DAC's 1 Mohm.
Xp_ret ret_mid vbp vdd vdd sg13_lv_pmos w=40.3u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xp_ret_casc nodea vbpc ret_mid vdd sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* inject buffer
Xn_inv1 inject_b inject vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_inv1 inject_b inject vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_inv2 inject_buf inject_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_inv2 inject_buf inject_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* step steering, into node X or into the dump
Xn_steer_in istep inject_buf iin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_steer_dump istep inject_b dump vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The dump resistor (about 15 kohm) holds the step source's drain near node X
* while the step is parked.
Xr_dump dump vss vss rppd w=0.5u l=29u

* second step, a copy of the first with its own buffer, steering pair and dump
Xn_inv3 inject2_b inject2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_inv3 inject2_b inject2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_inv4 inject2_buf inject2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_inv4 inject2_buf inject2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_steer2_in istep2 inject2_buf iin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_steer2_dump istep2 inject2_b dump2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr_dump2 dump2 vss vss rppd w=0.5u l=29u

* wire loads
Xw1 iin vss cparasitic c=2f
Xw2 nodea vss cparasitic c=2f
Xw3 vcg vss cparasitic c=2f
Xw4 istep vss cparasitic c=2f
Xw5 istep2 vss cparasitic c=2f

.ends in_buf
