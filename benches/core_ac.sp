* Banmira core AC response from node A to copy_drain
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/core.spice

Vdd vdd 0 {vdd}

* bias stand-ins, built like bias_gen's diodes (two PMOS units at I_U, I_U/4 for each cascode bias)
Ivbp vbp 0 25u
Xp_vbp vbp_mid vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp_vbp_casc vbp vbpc vbp_mid vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Ivbpc vbpc 0 6.25u
Xp_vbpc vbpc vbpc vdd vdd sg13_lv_pmos w=1.1u l=2u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
Ivbnc vdd vbnc 6.25u
Xr_vbnc vbnc vbnc_gate 0 rppd w=1u l=61.6u
Xn_vbnc vbnc_gate vbnc_gate 0 0 sg13_lv_nmos w=1.3u l=5.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim selects at code 4
Von2 cap_on2 0 0
Von1 cap_on1 0 {vdd}
Von0 cap_on0 0 {vdd}

* DAC at node A: 1 Mohm and 100 fF, AC current into the node
Rdac nodea 0 1meg
Cdac nodea 0 100f
Isrc 0 nodea dc 0 ac 1

* next stage at copy_drain: cascode into 0.55 V through 500 ohm and 200 fF
* i(vout) is the current out of copy_drain.
Vout copy_drain casc_source 0
Xn_next next_drain vbnc casc_source 0 sg13_lv_nmos w=19.2u l=0.5u ng=4 as=4.896p ad=3.888p ps=29.04u pd=20.64u
Rload next_drain vload 500
Cload next_drain vload 200f
Vload vload 0 0.55

Xdut vdd 0 nodea g2 copy_drain vbp vbpc vbnc cap_on2 cap_on1 cap_on0 core

.save i(vout)
.control
ac dec 50 100k 2g
let h = i(vout)
let gdb = db(h)
let hre = real(h)
meas ac core_dc_ratio find hre at=100k
meas ac g0 find gdb at=100k
let lvl = g0 - 3.0103
meas ac f3db when gdb=lvl fall=1
let core_f3db_mhz = f3db/1e6
print core_f3db_mhz core_dc_ratio
.endc
.end
