* Banmira feedback current inverter
.subckt fb_inverter vdd vss in out vbpc

* cascoded PMOS mirror, W/L 16/0.4 for a gate pole near 400 MHz
* The cascodes hold the copy's Vsd equal to the diode's, so the ratio does not follow node A.
Xdiode dd in vdd vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xdcasc in vbpc dd vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xcopy cd in vdd vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xccasc out vbpc cd vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.ends fb_inverter
