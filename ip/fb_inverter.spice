* Banmira feedback current inverter
.subckt fb_inverter vdd vss in out

* PMOS mirror with matched rppd degeneration
Xdiode in in sd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xcopy out in sc vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Xrd vdd sd vss rppd w=1u l=16u
Xrc vdd sc vss rppd w=1u l=16u

* wire load
Xw1 in vss cparasitic c=3f

.ends fb_inverter
