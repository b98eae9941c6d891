* bias_gen: reference mirror, cascode bias, trim selects, test current array, level DAC

.subckt bias_gen vdd vss iref trim2 trim1 trim0 level7 level6 level5 level4 level3 level2 level1 level0 vbn vbp vbpc vbnc istep istep2 ilo ihi ilevel cap_on2 cap_on1 cap_on0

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

* test array outputs, 2 uA units: 8 istep, 8 istep2, 5 ilo, 11 ihi
* Units are 64 um^2 each to hold ihi within 0.35 uA at 3 sigma, cascodes short for headroom.
Xp_istep istep_mid vbt vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
Xp_istep_casc istep vbtc istep_mid vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_istep2 istep2_mid vbt vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
Xp_istep2_casc istep2 vbtc istep2_mid vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_ilo ilo_mid vbt vdd vdd sg13_lv_pmos w=40u l=8u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xp_ilo_casc ilo vbtc ilo_mid vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
Xp_ihi ihi_mid vbt vdd vdd sg13_lv_pmos w=88u l=8u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
Xp_ihi_casc ihi vbtc ihi_mid vdd sg13_lv_pmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u

* level DAC cascode bias, 2 uA
* The level units need about 60 mV more cascode headroom than vbtc leaves, because ilevel runs up to
* vdd - 0.4 V. A wider diode puts vblc 62 to 76 mV above vbtc.
Xn_vblc vblc iref vss vss sg13_lv_nmos w=3.19u l=10u ng=2 as=1.0846p ad=0.6061p ps=7.74u pd=3.95u
Xp_vblc vblc vblc vdd vdd sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* A code step kicks vblc through the cascodes' gate-drain capacitance, and the 2 uA diode alone
* takes tens of ns to pull it back. The MIM to vdd holds the kick to about a millivolt.
Xc_vblc vblc vdd cap_cmim w=26u l=26u

* level DAC on ilevel, 0.125 uA a code
* Every bit runs at every code, into ilevel when its pin is high and into vss when it is low, so
* vbt and vblc see the same load at every code. The cascodes are four times as wide as the array's
* for their current and half as long, so they stay saturated up to ilevel = vdd - 0.4 V with the unit's
* drain within a few mV of the istep and ihi units', and the cascode source settles in a fraction of
* a ns. The dump switch is a quarter of the ilevel switch's width, which puts the switch node at about
* the same voltage in both positions with ilevel at 0.5 V, so a code step moves little charge.

* bit 7, 16 uA, eight array units
Xp_lev7 lev7_mid vbt vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
Xp_lev7_casc lev7_sw vblc lev7_mid vdd sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
Xp_lev7_on ilevel level7_bar lev7_sw vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp_lev7_off vss level7_buf lev7_sw vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 6, 8 uA
Xp_lev6 lev6_mid vbt vdd vdd sg13_lv_pmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_lev6_casc lev6_sw vblc lev6_mid vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xp_lev6_on ilevel level6_bar lev6_sw vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xp_lev6_off vss level6_buf lev6_sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 5, 4 uA
Xp_lev5 lev5_mid vbt vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp_lev5_casc lev5_sw vblc lev5_mid vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xp_lev5_on ilevel level5_bar lev5_sw vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev5_off vss level5_buf lev5_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4, 2 uA, the array's unit
Xp_lev4 lev4_mid vbt vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xp_lev4_casc lev4_sw vblc lev4_mid vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xp_lev4_on ilevel level4_bar lev4_sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp_lev4_off vss level4_buf lev4_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 1 uA, one finger of the unit
Xp_lev3 lev3_mid vbt vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev3_casc lev3_sw vblc lev3_mid vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev3_on ilevel level3_bar lev3_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp_lev3_off vss level3_buf lev3_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 0.5 uA
* Bits 2 to 0 keep the unit's 4u finger and grow in length, because 2u and 1u fingers run
* 5% and 12% high at 8u (narrow-width effect).
Xp_lev2 lev2_mid vbt vdd vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev2_casc lev2_sw vblc lev2_mid vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp_lev2_on ilevel level2_bar lev2_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_lev2_off vss level2_buf lev2_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1, 0.25 uA
Xp_lev1 lev1_mid vbt vdd vdd sg13_lv_pmos w=4u l=32u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev1_casc lev1_sw vblc lev1_mid vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp_lev1_on ilevel level1_bar lev1_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_lev1_off vss level1_buf lev1_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0, 0.125 uA
Xp_lev0 lev0_mid vbt vdd vdd sg13_lv_pmos w=4u l=64u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_lev0_casc lev0_sw vblc lev0_mid vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_lev0_on ilevel level0_bar lev0_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_lev0_off vss level0_buf lev0_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pin buffers, level_bar turns a bit's ilevel switch on, level_buf its dump switch
Xn_level7_inv level7_bar level7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level7_inv level7_bar level7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level7_buf level7_buf level7_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level7_buf level7_buf level7_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level6_inv level6_bar level6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level6_inv level6_bar level6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level6_buf level6_buf level6_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level6_buf level6_buf level6_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level5_inv level5_bar level5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level5_inv level5_bar level5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level5_buf level5_buf level5_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level5_buf level5_buf level5_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level4_inv level4_bar level4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level4_inv level4_bar level4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level4_buf level4_buf level4_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level4_buf level4_buf level4_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level3_inv level3_bar level3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level3_inv level3_bar level3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level3_buf level3_buf level3_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level3_buf level3_buf level3_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level2_inv level2_bar level2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level2_inv level2_bar level2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level2_buf level2_buf level2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level2_buf level2_buf level2_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level1_inv level1_bar level1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level1_inv level1_bar level1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level1_buf level1_buf level1_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level1_buf level1_buf level1_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level0_inv level0_bar level0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level0_inv level0_bar level0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_level0_buf level0_buf level0_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_level0_buf level0_buf level0_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Xw1 iref vss cparasitic c=2f
Xw2 vbp vss cparasitic c=2f
Xw3 vbpc vss cparasitic c=2f
Xw4 vbnc vss cparasitic c=2f
Xw5 vbn vss cparasitic c=2f
Xw6 vcg vss cparasitic c=2f
Xw7 vbt vss cparasitic c=2f
Xw8 vbtc vss cparasitic c=2f
Xw9 vblc vss cparasitic c=2f
Xw10 ilevel vss cparasitic c=2f

.ends bias_gen
