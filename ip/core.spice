* Banmira filter core
.include integrator.spice
.include fb_inverter.spice

.subckt core vdd vss nodea g2 copy_drain vbp vbpc vbnc cap_on2 cap_on1 cap_on0

* node A: in_buf output, feedback return, integrator 1 diode
* The MIMs are unequal on purpose. A larger node-A time constant lowers Q and takes back the
* mirrors' excess phase, so no lead sits in the signal path. Sides set on the extracted core.
Xint1 nodea g2 copy1_source nodea vss vbnc integrator side=17.62u

* node B: integrator 1 copy, 2 I_U source, integrator 2 diode
Xint2 g2 fbin fb_source g2 vss vbnc integrator side=7.27u

Xfb vdd vss fbin nodea vbpc fb_inverter

* trim segments, each switched to vss while its select is high
* Each node's segments are one fraction of its fixed capacitance, so the trim moves the cutoff
* and leaves Q. Weights are 1, 2.08 and 4.28 rather than binary, which evens out the top steps.
* Switch widths follow the segments and hold Ron C near 32 ps at fast_cold.
Xca0 nodea sa0 cap_cmim w=5.63u l=5.63u
Xca1 nodea sa1 cap_cmim w=8.14u l=8.14u
Xca2 nodea sa2 cap_cmim w=11.7u l=11.7u
Xsa0 sa0 cap_on0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xsa1 sa1 cap_on1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xsa2 sa2 cap_on2 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
Xcb0 g2 sb0 cap_cmim w=3.4u l=3.4u
Xcb1 g2 sb1 cap_cmim w=4.93u l=4.93u
Xcb2 g2 sb2 cap_cmim w=7.1u l=7.1u
Xsb0 sb0 cap_on0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsb1 sb1 cap_on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsb2 sb2 cap_on2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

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
