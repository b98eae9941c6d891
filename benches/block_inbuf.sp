* in_buf block bench: input impedance, current gain, pole and test steps into node A
.param vdd=1.2
.include ../ip/bias_gen.spice
.include ../ip/in_buf.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* reference and trim code 4
Iref 0 iref 10u
Rref iref 0 1meg
Cref iref 0 100f
Xbias vdd 0 iref vdd 0 0 0 0 0 0 0 0 0 0 vbn vbp vbpc vbnc istep istep2 ilo ihi ilevel cap_on2 cap_on1 cap_on0 bias_gen
Vilo ilo 0 0.5
Vihi ihi 0 0.5
Vilevel ilevel 0 0.5

* DAC model
Iin 0 dac dc 0 ac 1
Rdac dac 0 1meg
Cdac dac 0 100f
Vprobe_in dac iin 0

Vinject inject 0 0
Vinject2 inject2 0 0
Xbuf vdd 0 iin nodea vbn vbp vbpc istep inject istep2 inject2 in_buf

* stand-in for integrator 1 at node A
Vprobe_a nodea node_a_load 0
Iload 0 node_a_load 25u
Xload node_a_load node_a_load load_source 0 sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xrload load_source 0 0 rppd w=1u l=15.4u
Cload node_a_load 0 0.7p

.control
save i(vprobe_in) i(vprobe_a) v(iin) v(vdd)
op
let idle_a = i(vprobe_a)
let supply = v(vdd)
set idle_ua = "$&idle_a"
set high = "$&supply"
alter vinject dc = $high
op
let step_ua = (i(vprobe_a) - $idle_ua) * 1e6
echo "step_ua = $&step_ua"
alter vinject dc = 0
alter vinject2 dc = $high
op
let step2_ua = (i(vprobe_a) - $idle_ua) * 1e6
echo "step2_ua = $&step2_ua"
alter vinject dc = $high
op
let both_steps_ua = (i(vprobe_a) - $idle_ua) * 1e6
echo "both_steps_ua = $&both_steps_ua"
alter vinject dc = 0
alter vinject2 dc = 0

ac dec 40 1k 10g
let tf = i(vprobe_a) / i(vprobe_in)
let tf_mag = abs(tf)
let tf_re = real(tf)
let zin = abs(v(iin) / i(vprobe_in)) / 1000
meas ac gain find tf_re at=1k
meas ac zin_kohm find zin at=1meg
meas ac tf_dc find tf_mag at=1k
let tf_3db = tf_dc / sqrt(2)
meas ac pole_hz when tf_mag=tf_3db fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"
.endc
