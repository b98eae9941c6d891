* Banmira filter core
.include integrator.spice
.include fb_inverter.spice

.subckt core vdd vss nodea g2 copy_drain vbp vbpc vbnc

* node A: in_buf output, feedback return, integrator 1 diode
Xint1 nodea g2 capa vss vbnc integrator side=16u

* The copies' channel charge and the feedback mirror's pole add about 25 degrees of loop phase
* at the cutoff and raise Q. This rppd (about 3.4 kohm) in series with MIM 1 puts a zero near
* 120 MHz that takes the phase back.
Xlead nodea capa vss rppd w=2u l=26u

* node B: integrator 1 copy, 2 I_U source, integrator 2 diode
Xint2 g2 fbin g2 vss vbnc integrator side=11u

Xfb vdd vss fbin nodea fb_inverter

* x2 output copy, two integrator units in one array with integrator 2's diode
Xout1 copy_drain g2 vss vss sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xout2 copy_drain g2 vss vss sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u

* node-B source, 2 I_U from four PMOS bias units
Xs1 s1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs2 s2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs3 s3 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xs4 s4 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc1 g2 vbpc s1 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc2 g2 vbpc s2 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc3 g2 vbpc s3 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xc4 g2 vbpc s4 vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire loads
Xw1 nodea vss cparasitic c=5f
Xw2 g2 vss cparasitic c=7f
Xw3 capa vss cparasitic c=2f

.ends core
