* bias_gen: reference mirror, cascode bias, trim selects, test current array

.subckt bias_gen vdd vss iref trim2 trim1 trim0 vbn vbp vbpc vbnc istep ilo ihi cap_on2 cap_on1 cap_on0

* reference diode, 1 uA a finger, L = 10u for output resistance and matching
Xn_ref iref iref vss vss sg13_lv_nmos w=16u l=10u ng=10 as=3.52p ad=3.04p ps=23.6u pd=19.8u

* unit current, I_U = 25 uA from two legs
* Copy finger widths are tuned at typical. The reference source's 1 Mohm takes
* about 0.4 uA from the pin, and the copies run at a higher Vds than the diode.
Xn_unit1 vbp iref vss vss sg13_lv_nmos w=20.93u l=10u ng=13 as=4.2182p ad=4.2182p ps=27.78u pd=27.78u
Xn_unit2 vbp iref vss vss sg13_lv_nmos w=19.32u l=10u ng=12 as=4.1538p ad=3.6708p ps=27.7u pd=23.88u

* trim capacitor selects, high while trim bit k is low
Xn_sel0 cap_on0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_sel0 cap_on0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_sel1 cap_on1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_sel1 cap_on1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_sel2 cap_on2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_sel2 cap_on2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbp diode, two PMOS bias units
Xp_vbp vbp_mid vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp_vbp_casc vbp vbpc vbp_mid vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* vbnc at I_U / 4, W/L sets the integrator drains near Vdsat + 50 mV
* The rppd sits above the diode, so vbnc carries the integrators' source drop while the diode's
* gate still mirrors into the vbpc leg with a plain sink that fits under vbpc.
Xp_vbnc vbnc vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xr_vbnc vbnc vbnc_gate vss rppd w=1u l=61.6u
Xn_vbnc vbnc_gate vbnc_gate vss vss sg13_lv_nmos w=1.3u l=5.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbpc diode at I_U / 4, W/L sets the unit source Vsd near Vdsat + 50 mV
Xn_vbpc vbpc vbnc_gate vss vss sg13_lv_nmos w=1.3u l=5.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp_vbpc vbpc vbpc vdd vdd sg13_lv_pmos w=1.1u l=2u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* vbn cascode gate, a copy of in_buf's CG gate bias
Xp_vcg vcg_mid vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_vcg_casc vcg vbpc vcg_mid vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xn_vcg vcg vcg vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbn reference, four sink units at 2 I_U for matching
* Its cascode is a CG replica, so the reference drain sits at in_buf's node X
* voltage and the sink copies it without a Vds error.
Xp_vbn vbn_mid vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_vbn_casc vbn vbpc vbn_mid vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xn_vbn_casc vbn vcg vbn_x vss sg13_lv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
Xn_vbn vbn_x vbn vss vss sg13_lv_nmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* test array reference, 10 uA into five units
Xn_test vbt iref vss vss sg13_lv_nmos w=15.95u l=10u ng=10 as=3.509p ad=3.0305p ps=23.54u pd=19.75u
Xp_test vbt_mid vbt vdd vdd sg13_lv_pmos w=40u l=8u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xp_test_casc vbt vbtc vbt_mid vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* test array cascode bias, 2 uA
Xn_vbtc vbtc iref vss vss sg13_lv_nmos w=3.19u l=10u ng=2 as=1.0846p ad=0.6061p ps=7.74u pd=3.95u
Xp_vbtc vbtc vbtc vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test array outputs, 2 uA units: 8 istep, 5 ilo, 11 ihi
* Units are 64 um^2 each to hold ihi within 0.35 uA at 3 sigma, cascodes short for headroom.
Xp_istep istep_mid vbt vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
Xp_istep_casc istep vbtc istep_mid vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_ilo ilo_mid vbt vdd vdd sg13_lv_pmos w=40u l=8u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xp_ilo_casc ilo vbtc ilo_mid vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
Xp_ihi ihi_mid vbt vdd vdd sg13_lv_pmos w=88u l=8u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
Xp_ihi_casc ihi vbtc ihi_mid vdd sg13_lv_pmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u

* wire loads
Xw1 iref vss cparasitic c=2f
Xw2 vbp vss cparasitic c=2f
Xw3 vbpc vss cparasitic c=2f
Xw4 vbnc vss cparasitic c=2f
Xw5 vbn vss cparasitic c=2f
Xw6 vcg vss cparasitic c=2f
Xw7 vbt vss cparasitic c=2f
Xw8 vbtc vss cparasitic c=2f

.ends bias_gen
