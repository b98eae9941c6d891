* Banmira feedback current inverter
.subckt fb_inverter vdd vss in out

* PMOS mirror, W/L 16/0.4 for a gate pole near 430 MHz at typical
* rppd degeneration (about 2.1 kohm, 55 mV at 25 uA) divides the pair's Vth error by 1 + gm R.
* More drop would push the diode node below the cascode above integrator 2's copy at slow_cold, code 7.
Xdiode in in sd vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xcopy out in sc vdd sg13_lv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
Xrd vdd sd vss rppd w=1u l=8u
Xrc vdd sc vss rppd w=1u l=8u

* wire load
Xw1 in vss cparasitic c=3f

.ends fb_inverter
