* bias_gen block bench: unit current and capacitor selects at codes 4, 0 and 7, test currents, cascode biases,
* low reference DAC
.param vdd=1.2
.include ../ip/bias_gen.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* code 4
Iref4 0 iref4 10u
Rref4 iref4 0 1meg
Cref4 iref4 0 100f
Xbias4 vdd 0 iref4 vdd 0 0 ref5 ref4 ref3 ref2 ref1 ref0 vbn4 vbp4 vbpc4 vbnc4 istep ilo ihi on2_4 on1_4 on0_4 bias_gen

* code 0
Iref0 0 iref0 10u
Rref0 iref0 0 1meg
Cref0 iref0 0 100f
Xbias0 vdd 0 iref0 0 0 0 vdd 0 vdd 0 0 0 vbn0 vbp0 vbpc0 vbnc0 istep0 ilo0 ihi0 on2_0 on1_0 on0_0 bias_gen

* code 7
Iref7 0 iref7 10u
Rref7 iref7 0 1meg
Cref7 iref7 0 100f
Xbias7 vdd 0 iref7 vdd vdd vdd vdd 0 vdd 0 0 0 vbn7 vbp7 vbpc7 vbnc7 istep7 ilo7 ihi7 on2_7 on1_7 on0_7 bias_gen

* DAC code on code 4's instance, swept by vcode, 40 at the operating point
* The half-code offset keeps each floor() clear of its step.
Vcode code 0 40
Bref5 ref5 0 v = v(vdd)*floor((v(code) + 0.5)/32)
Bref4 ref4 0 v = v(vdd)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bref3 ref3 0 v = v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bref2 ref2 0 v = v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bref1 ref1 0 v = v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bref0 ref0 0 v = v(vdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))

* test current loads at their usual levels
Vistep istep 0 0.25
Vilo ilo 0 0.5
Vihi ihi 0 0.5
Vistep0 istep0 0 0.25
Vilo0 ilo0 0 0.5
Vihi0 ihi0 0 0.5
Vistep7 istep7 0 0.25
Vilo7 ilo7 0 0.5
Vihi7 ihi7 0 0.5

* one PMOS bias unit into 0.45 V per code, I_U is twice its current
Xunit4 umid4 vbp4 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xcasc4 ud4 vbpc4 umid4 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vu4 ud4 0 0.45
Xunit0 umid0 vbp0 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xcasc0 ud0 vbpc0 umid0 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vu0 ud0 0 0.45
Xunit7 umid7 vbp7 vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xcasc7 ud7 vbpc7 umid7 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vu7 ud7 0 0.45

.control
save i(vu4) i(vu0) i(vu7) i(vistep) i(vilo) i(vihi) v(vdd) v(umid4) v(vbnc4)
save v(on2_4) v(on1_4) v(on0_4) v(on2_0) v(on1_0) v(on0_0) v(on2_7) v(on1_7) v(on0_7)
op
let iu_ua = i(vu4) * 2e6
let iu_code0_ua = i(vu0) * 2e6
let iu_code7_ua = i(vu7) * 2e6
let istep_ua = i(vistep) * 1e6
let ilo_ua = i(vilo) * 1e6
let ihi_ua = i(vihi) * 1e6
let vbnc_v = v(vbnc4)
let vbp_src_vsd_v = v(vdd) - v(umid4)
echo "iu_ua = $&iu_ua"
echo "iu_code0_ua = $&iu_code0_ua"
echo "iu_code7_ua = $&iu_code7_ua"
echo "istep_ua = $&istep_ua"
echo "ilo_ua = $&ilo_ua"
echo "ihi_ua = $&ihi_ua"
echo "vbnc_v = $&vbnc_v"
echo "vbp_src_vsd_v = $&vbp_src_vsd_v"

* connected segments as a binary word, 3 at code 4, 7 at code 0 and 0 at code 7
let half = v(vdd)/2
let segments_code4 = 4*(v(on2_4) gt half) + 2*(v(on1_4) gt half) + (v(on0_4) gt half)
let segments_code0 = 4*(v(on2_0) gt half) + 2*(v(on1_0) gt half) + (v(on0_0) gt half)
let segments_code7 = 4*(v(on2_7) gt half) + 2*(v(on1_7) gt half) + (v(on0_7) gt half)
echo "segments_code4 = $&segments_code4"
echo "segments_code0 = $&segments_code0"
echo "segments_code7 = $&segments_code7"

* reference DAC: ilo over codes 16 to 48 (4 to 12 uA), and the largest step error in LSB
dc vcode 16 48 1
let ilo_dac_ua = i(vilo)*1e6
let ilo_code16_ua = ilo_dac_ua[0]
let ilo_code19_ua = ilo_dac_ua[3]
let ilo_code40_ua = ilo_dac_ua[24]
let ilo_code45_ua = ilo_dac_ua[29]
let ilo_code48_ua = ilo_dac_ua[32]
let lsb_ua = (ilo_code48_ua - ilo_code16_ua)/32
let dac_steps = ilo_dac_ua[1,32] - ilo_dac_ua[0,31]
let dnl = abs(dac_steps/lsb_ua - 1)
let dnl_max_lsb = vecmax(dnl)
let bit0_ua = ilo_dac_ua[1] - ilo_dac_ua[0]
let bit1_ua = ilo_dac_ua[2] - ilo_dac_ua[0]
let bit2_ua = ilo_dac_ua[4] - ilo_dac_ua[0]
let bit3_ua = ilo_dac_ua[8] - ilo_dac_ua[0]
let bit5_ua = ilo_dac_ua[32] - ilo_dac_ua[0]
echo "bit0_ua = $&bit0_ua"
echo "bit1_ua = $&bit1_ua"
echo "bit2_ua = $&bit2_ua"
echo "bit3_ua = $&bit3_ua"
echo "bit5_ua = $&bit5_ua"
echo "ilo_code16_ua = $&ilo_code16_ua"
echo "ilo_code19_ua = $&ilo_code19_ua"
echo "ilo_code40_ua = $&ilo_code40_ua"
echo "ilo_code45_ua = $&ilo_code45_ua"
echo "ilo_code48_ua = $&ilo_code48_ua"
echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
