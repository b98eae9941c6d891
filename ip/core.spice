* Banmira filter core
.include integrator.spice
.include fb_inverter.spice

.subckt core vdd vss nodea g2 copy_drain vbp vbpc vbnc

* node A: in_buf output, feedback return, integrator 1 diode
* The MIMs are unequal on purpose. A larger node-A time constant lowers Q and takes back the
* mirrors' excess phase, so no lead sits in the signal path. Sides set on the extracted core.
Xint1 nodea g2 copy1_source nodea vss vbnc integrator side=20.5u

* node B: integrator 1 copy, 2 I_U source, integrator 2 diode
Xint2 g2 fbin fb_source g2 vss vbnc integrator side=9.75u

Xfb vdd vss fbin nodea vbpc fb_inverter

* x2 output copy, two integrator units in one array with integrator 2's diode
* Each unit is 1.3% wider with a 1.3% shorter resistor, which takes back in_buf's current loss.
Xout1 copy_drain g2 out1_source vss sg13_lv_nmos w=6.08u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xout2 copy_drain g2 out2_source vss sg13_lv_nmos w=6.08u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xro1 out1_source vss vss rppd w=1u l=15.2u
Xro2 out2_source vss vss rppd w=1u l=15.2u

* node-B source, 2 I_U from four PMOS bias units
Xs1 s1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs2 s2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs3 s3 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs4 s4 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc1 g2 vbpc s1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc2 g2 vbpc s2 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc3 g2 vbpc s3 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc4 g2 vbpc s4 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends core
