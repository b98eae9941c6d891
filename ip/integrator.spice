* Banmira lossy integrator
.subckt integrator in copy cap vss vbnc side=16u

* wide-swing cascode mirror, diode leg and x1 copy
* W/L 9.6/3.2 sets gm near 217 uS at 25 uA; the long gates supply part of the integrating C
Xdiode dx in vss vss sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xdcasc in vbnc dx vss sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xcopy cx in vss vss sg13_lv_nmos w=9.6u l=3.2u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u
Xccasc copy vbnc cx vss sg13_lv_nmos w=9.6u l=0.5u ng=2 as=3.264p ad=1.824p ps=20.56u pd=10.36u

* integrating capacitor
Xcap cap vss cap_cmim w={side} l={side}

.ends integrator
