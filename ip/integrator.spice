* Banmira lossy integrator
.subckt integrator in copy copy_source cap vss vbnc side=16u rlen=15.4u

* wide-swing cascode mirror, diode leg and x1 copy
* About 0.1 V of rppd degeneration lifts node A for in_buf and divides the units' Vth error by 1 + gm R.
Xdiode dx in ds vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xdcasc in vbnc dx vss sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xcopy cx in copy_source vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xccasc copy vbnc cx vss sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xrd ds vss vss rppd w=1u l={rlen}
Xrc copy_source vss vss rppd w=1u l={rlen}

* integrating capacitor
Xcap cap vss cap_cmim w={side} l={side}

.ends integrator
