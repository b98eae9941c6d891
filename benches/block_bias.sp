* bias_gen block bench: unit current and capacitor selects at codes 4, 0 and 7, test currents, cascode biases,
* level DAC
.param vdd=1.2
.include ../ip/bias_gen.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* code 4, on its own supply for the block's power
Vdd4 vdd4 0 {vdd}
Iref4 0 iref4 10u
Rref4 iref4 0 1meg
Cref4 iref4 0 100f
Xbias4 vdd4 0 iref4 vdd 0 0 lev7 lev6 lev5 lev4 lev3 lev2 lev1 lev0 vbn4 vbp4 vbpc4 vbnc4 istep istep2 ilo ihi ilevel on2_4 on1_4 on0_4 bias_gen

* code 0
Iref0 0 iref0 10u
Rref0 iref0 0 1meg
Cref0 iref0 0 100f
Xbias0 vdd 0 iref0 0 0 0 0 0 0 0 0 0 0 0 vbn0 vbp0 vbpc0 vbnc0 istep0 istep2_0 ilo0 ihi0 ilevel0 on2_0 on1_0 on0_0 bias_gen

* code 7
Iref7 0 iref7 10u
Rref7 iref7 0 1meg
Cref7 iref7 0 100f
Xbias7 vdd 0 iref7 vdd vdd vdd 0 0 0 0 0 0 0 0 vbn7 vbp7 vbpc7 vbnc7 istep7 istep2_7 ilo7 ihi7 ilevel7 on2_7 on1_7 on0_7 bias_gen

* level code on code 4's instance and on two more at the ends of the output range, swept by vcode
* The half-code offset keeps each floor() clear of its step.
Vcode code 0 0
Blev7 lev7 0 v = v(vdd)*floor((v(code) + 0.5)/128)
Blev6 lev6 0 v = v(vdd)*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
Blev5 lev5 0 v = v(vdd)*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
Blev4 lev4 0 v = v(vdd)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Blev3 lev3 0 v = v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Blev2 lev2 0 v = v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Blev1 lev1 0 v = v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Blev0 lev0 0 v = v(vdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))

Ireflo 0 ireflo 10u
Rreflo ireflo 0 1meg
Xlevlo vdd 0 ireflo vdd 0 0 lev7 lev6 lev5 lev4 lev3 lev2 lev1 lev0 vbnlo vbplo vbpclo vbnclo 0 0 0 0 ilevello onlo2 onlo1 onlo0 bias_gen
Irefhi 0 irefhi 10u
Rrefhi irefhi 0 1meg
Xlevhi vdd 0 irefhi vdd 0 0 lev7 lev6 lev5 lev4 lev3 lev2 lev1 lev0 vbnhi vbphi vbpchi vbnchi 0 0 0 0 ilevelhi onhi2 onhi1 onhi0 bias_gen

* test current loads at their usual levels, ilevel at the freeze's 0.5 V and at 0.3 V and vdd - 0.4 V
Vistep istep 0 0.25
Vistep2 istep2 0 0.25
Vilo ilo 0 0.5
Vihi ihi 0 0.5
Vilevel ilevel 0 dc 0.5 ac 1
Vilevello ilevello 0 0.3
Vilevelhi ilevelhi 0 {vdd - 0.4}
Vistep0 istep0 0 0.25
Vistep2_0 istep2_0 0 0.25
Vilo0 ilo0 0 0.5
Vihi0 ihi0 0 0.5
Vilevel0 ilevel0 0 0.5
Vistep7 istep7 0 0.25
Vistep2_7 istep2_7 0 0.25
Vilo7 ilo7 0 0.5
Vihi7 ihi7 0 0.5
Vilevel7 ilevel7 0 0.5

* code steps for settling: 0 to 255 at 20 ns, to 0 at 60 ns, to 127 at 100 ns, to 128 at 140 ns
* and back to 127 at 180 ns, with 50 ps edges
* ilevel is held at 0.5 V through 1 kohm, with 50 fF at the pin for the freeze's comparison node.
Isetref 0 isetref 10u
Rsetref isetref 0 1meg
Csetref isetref 0 100f
Vset7 set7 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0 140n 0 140.05n {vdd} 180n {vdd} 180.05n 0)
Vsetlow setlow 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0 100n 0 100.05n {vdd} 140n {vdd} 140.05n 0 180n 0 180.05n {vdd})
Xset vdd 0 isetref vdd 0 0 set7 setlow setlow setlow setlow setlow setlow setlow vbnset vbpset vbpcset vbncset 0 0 0 0 ilevelset onset2 onset1 onset0 bias_gen
Vpset ilevelset setnode 0
Cset setnode 0 50f
Rset setnode sethold 1k
Vsethold sethold 0 0.5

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
save i(vu4) i(vu0) i(vu7) i(vistep) i(vistep2) i(vilo) i(vihi) i(vilevel) i(vilevello) i(vilevelhi) i(vdd4)
save v(vdd) v(umid4) v(vbn4) v(vbp4) v(vbpc4) v(vbnc4) v(code) v(ilevel) i(vpset)
save v(on2_4) v(on1_4) v(on0_4) v(on2_0) v(on1_0) v(on0_0) v(on2_7) v(on1_7) v(on0_7)
op
let iu_ua = i(vu4) * 2e6
let iu_code0_ua = i(vu0) * 2e6
let iu_code7_ua = i(vu7) * 2e6
let istep_ua = i(vistep) * 1e6
let istep2_ua = i(vistep2) * 1e6
let ilo_ua = i(vilo) * 1e6
let ihi_ua = i(vihi) * 1e6
let vbnc_v = v(vbnc4)
let vbp_src_vsd_v = v(vdd) - v(umid4)
echo "iu_ua = $&iu_ua"
echo "iu_code0_ua = $&iu_code0_ua"
echo "iu_code7_ua = $&iu_code7_ua"
echo "istep_ua = $&istep_ua"
echo "istep2_ua = $&istep2_ua"
echo "ilo_ua = $&ilo_ua"
echo "ihi_ua = $&ihi_ua"
echo "vbnc_v = $&vbnc_v"
echo "vbp_src_vsd_v = $&vbp_src_vsd_v"

* bias_gen's power at level code 0, with the 10 uA reference drawn from vdd as on the chip
let power_uw = (-i(vdd4) + 10e-6) * v(vdd) * 1e6
echo "power_uw = $&power_uw"

* connected segments as a binary word, 3 at code 4, 7 at code 0 and 0 at code 7
let half = v(vdd)/2
let segments_code4 = 4*(v(on2_4) gt half) + 2*(v(on1_4) gt half) + (v(on0_4) gt half)
let segments_code0 = 4*(v(on2_0) gt half) + 2*(v(on1_0) gt half) + (v(on0_0) gt half)
let segments_code7 = 4*(v(on2_7) gt half) + 2*(v(on1_7) gt half) + (v(on0_7) gt half)
echo "segments_code4 = $&segments_code4"
echo "segments_code0 = $&segments_code0"
echo "segments_code7 = $&segments_code7"

* level DAC over every code at 0.5 V, and the largest step error against the mean step
dc vcode 0 255 1
let ilevel_ua = i(vilevel)*1e6
let level_zero_ua = ilevel_ua[0]
let level_full_ua = ilevel_ua[255]
let lsb_ua = (level_full_ua - level_zero_ua)/255
let level_steps = ilevel_ua[1,255] - ilevel_ua[0,254]
let dnl = abs(level_steps/lsb_ua - 1)
let dnl_max_lsb = vecmax(dnl)
let ideal_ua = level_zero_ua + lsb_ua*v(code)
let inl_max_lsb = vecmax(abs(ilevel_ua - ideal_ua))/lsb_ua
let level_code127_ua = ilevel_ua[127]
let level_code128_ua = ilevel_ua[128]
let level_bit0_ua = ilevel_ua[1] - ilevel_ua[0]
let level_bit3_ua = ilevel_ua[8] - ilevel_ua[0]
let level_bit7_ua = ilevel_ua[128] - ilevel_ua[0]
let istep_mean_ua = mean(i(vistep))*1e6
let level_full_to_step = (level_full_ua/31.875)/(istep_mean_ua/16)
echo "level_zero_ua = $&level_zero_ua"
echo "level_bit0_ua = $&level_bit0_ua"
echo "level_bit3_ua = $&level_bit3_ua"
echo "level_bit7_ua = $&level_bit7_ua"
echo "level_code127_ua = $&level_code127_ua"
echo "level_code128_ua = $&level_code128_ua"
echo "level_full_ua = $&level_full_ua"
echo "level_full_to_step = $&level_full_to_step"
echo "lsb_ua = $&lsb_ua"
let quarter_ua = 0.25*lsb_ua
set quarter = "$&quarter_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"

* every code at 0.3 V and at vdd - 0.4 V against its current at 0.5 V
let low_end = vecmax(abs(i(vilevello) - i(vilevel)))*1e6/lsb_ua
let high_end = vecmax(abs(i(vilevelhi) - i(vilevel)))*1e6/lsb_ua
let level_range_err_lsb = 0.5*(low_end + high_end + abs(low_end - high_end))
echo "level_low_end_err_lsb = $&low_end"
echo "level_high_end_err_lsb = $&high_end"
echo "level_range_err_lsb = $&level_range_err_lsb"

* The DAC's code must move none of the other outputs.
let vbias_moves = vecmax(v(vbn4)) - vecmin(v(vbn4)) + vecmax(v(vbp4)) - vecmin(v(vbp4))
let vbias_moves = vbias_moves + vecmax(v(vbpc4)) - vecmin(v(vbpc4)) + vecmax(v(vbnc4)) - vecmin(v(vbnc4))
let bias_move_uv = vbias_moves*1e6
let itest_moves = vecmax(i(vistep)) - vecmin(i(vistep)) + vecmax(i(vistep2)) - vecmin(i(vistep2))
let itest_moves = itest_moves + vecmax(i(vilo)) - vecmin(i(vilo)) + vecmax(i(vihi)) - vecmin(i(vihi))
let test_move_na = itest_moves*1e9
let iu_move_na = (vecmax(i(vu4)) - vecmin(i(vu4)))*2e9
echo "bias_move_uv = $&bias_move_uv"
echo "test_move_na = $&test_move_na"
echo "iu_move_na = $&iu_move_na"

let supply = v(vdd)[0]
set supply = "$&supply"

* capacitance that ilevel presents to the freeze, at 10 MHz, with every bit off and on
alter vcode dc = 0
ac lin 1 10meg 10meg
let level_cap_code0_ff = abs(imag(i(vilevel)))/(2*pi*10e6)*1e15
echo "level_cap_code0_ff = $&level_cap_code0_ff"
alter vcode dc = 255
ac lin 1 10meg 10meg
let level_cap_full_ff = abs(imag(i(vilevel)))/(2*pi*10e6)*1e15
echo "level_cap_full_ff = $&level_cap_full_ff"

* output range at full scale: the lowest and highest ilevel within a quarter LSB of its 0.5 V current
dc vilevel 0 $supply 0.005
let sweep_v = v(ilevel)
let full_ua = i(vilevel)*1e6
let full_half_ua = full_ua[100]
let outside = abs(full_ua - full_half_ua) gt $quarter
let level_vmin_v = vecmax(outside*(sweep_v lt 0.5)*(sweep_v + 0.005))
let level_vmax_v = vecmin(outside*(sweep_v gt 0.5)*(sweep_v - 0.005) + (1 - outside*(sweep_v gt 0.5))*v(vdd))
echo "level_vmin_v = $&level_vmin_v"
echo "level_vmax_v = $&level_vmax_v"

* settling: the last time that the pin current lies more than a quarter LSB from its value at the
* end of the 40 ns after each step
tran 10p 220n 10n 10p
let iset_ua = i(vpset)*1e6
meas tran fin_up avg iset_ua from=55n to=60n
meas tran fin_down avg iset_ua from=95n to=100n
meas tran fin_127 avg iset_ua from=135n to=140n
meas tran fin_128 avg iset_ua from=175n to=180n
meas tran fin_back avg iset_ua from=215n to=220n
let err_up = abs(iset_ua - fin_up)
let err_down = abs(iset_ua - fin_down)
let err_127 = abs(iset_ua - fin_127)
let err_128 = abs(iset_ua - fin_128)
let err_back = abs(iset_ua - fin_back)
meas tran t_up when err_up=$quarter fall=last from=20n to=60n
meas tran t_down when err_down=$quarter fall=last from=60n to=100n
meas tran t_127 when err_127=$quarter fall=last from=100n to=140n
meas tran t_128 when err_128=$quarter fall=last from=140n to=180n
meas tran t_back when err_back=$quarter fall=last from=180n to=220n
let settle_0_255_ns = (t_up - 20.025e-9)*1e9
let settle_255_0_ns = (t_down - 60.025e-9)*1e9
let settle_0_127_ns = (t_127 - 100.025e-9)*1e9
let settle_127_128_ns = (t_128 - 140.025e-9)*1e9
let settle_128_127_ns = (t_back - 180.025e-9)*1e9
echo "settle_0_255_ns = $&settle_0_255_ns"
echo "settle_255_0_ns = $&settle_255_0_ns"
echo "settle_0_127_ns = $&settle_0_127_ns"
echo "settle_127_128_ns = $&settle_127_128_ns"
echo "settle_128_127_ns = $&settle_128_127_ns"
.endc
