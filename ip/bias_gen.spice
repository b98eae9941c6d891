* bias_gen: reference mirror, cascode bias, trim selects, test current array, reference DAC

.subckt bias_gen vdd vss iref trim2 trim1 trim0 ref5 ref4 ref3 ref2 ref1 ref0 vbn vbp vbpc vbnc istep ilo ihi cap_on2 cap_on1 cap_on0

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

* test array outputs, 2 uA units: 8 istep, 11 ihi
* Units are 64 um^2 each to hold ihi within 0.35 uA at 3 sigma, cascodes short for headroom.
Xp_istep istep_mid vbt vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
Xp_istep_casc istep vbtc istep_mid vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_ihi ihi_mid vbt vdd vdd sg13_lv_pmos w=88u l=8u ng=22 as=17.92p ad=16.72p ps=104.96u pd=96.36u
Xp_ihi_casc ihi vbtc ihi_mid vdd sg13_lv_pmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u

* low reference DAC on ilo, 0.25 uA a code, code 40 is the test's 10 uA
* Every weight runs at the array's density, and code 40 (bits 5 and 3) holds the area of the
* five units it replaces. A bit that is low still runs, into vss, so vbt and vbtc see the same
* load at every code. Cascodes at the array's density keep each unit's drain where the
* istep and ihi units have theirs.
* bit 5, 8 uA, four 8u/8u units
Xp_ref5 ref5_mid vbt vdd vdd sg13_lv_pmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
Xp_ref5_casc ref5_sw vbtc ref5_mid vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* Switches carry 2 uA per um or less, so the one that is on drops a few mV
* and stays in triode under the cascode.
Xp_ref5_on ilo ref5_bar ref5_sw vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xp_ref5_off vss ref5_buf ref5_sw vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* bit 4, 4 uA
Xp_ref4 ref4_mid vbt vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp_ref4_casc ref4_sw vbtc ref4_mid vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xp_ref4_on ilo ref4_bar ref4_sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp_ref4_off vss ref4_buf ref4_sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 3, 2 uA
Xp_ref3 ref3_mid vbt vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xp_ref3_casc ref3_sw vbtc ref3_mid vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_ref3_on ilo ref3_bar ref3_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp_ref3_off vss ref3_buf ref3_sw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 1 uA
Xp_ref2 ref2_mid vbt vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_ref2_casc ref2_sw vbtc ref2_mid vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp_ref2_on ilo ref2_bar ref2_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref2_off vss ref2_buf ref2_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1, 0.5 uA
* Bits 1 and 0 keep the 4u finger and grow in length. Fingers of 2u and 1u at 8u ran 5%
* and 12% high (narrow-width effect), which cost 0.23 LSB of DNL.
Xp_ref1 ref1_mid vbt vdd vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_ref1_casc ref1_sw vbtc ref1_mid vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp_ref1_on ilo ref1_bar ref1_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref1_off vss ref1_buf ref1_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 0, 0.25 uA
Xp_ref0 ref0_mid vbt vdd vdd sg13_lv_pmos w=4u l=32u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp_ref0_casc ref0_sw vbtc ref0_mid vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref0_on ilo ref0_bar ref0_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref0_off vss ref0_buf ref0_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pin inverters, ref_bar turns a bit's ilo switch on, ref_buf its dump switch
Xn_ref5_inv ref5_bar ref5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref5_inv ref5_bar ref5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref5_buf ref5_buf ref5_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref5_buf ref5_buf ref5_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref4_inv ref4_bar ref4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref4_inv ref4_bar ref4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref4_buf ref4_buf ref4_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref4_buf ref4_buf ref4_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref3_inv ref3_bar ref3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref3_inv ref3_bar ref3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref3_buf ref3_buf ref3_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref3_buf ref3_buf ref3_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref2_inv ref2_bar ref2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref2_inv ref2_bar ref2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref2_buf ref2_buf ref2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref2_buf ref2_buf ref2_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref1_inv ref1_bar ref1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref1_inv ref1_bar ref1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref1_buf ref1_buf ref1_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref1_buf ref1_buf ref1_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref0_inv ref0_bar ref0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref0_inv ref0_bar ref0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn_ref0_buf ref0_buf ref0_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp_ref0_buf ref0_buf ref0_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
