* Level DAC into the freeze's comparison node: settling after a code change
.param vdd=1.2
.option method=gear reltol=1e-4
.include ../ip/bias_gen.spice
.include ../ip/out_mirror.spice
.include ../ip/freeze.spice

vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 100f

* level code: 127 (held), 128 at 100 ns, 255 at 200 ns, 0 at 300 ns, 128 at 400 ns
vl7 level7 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0 400n 0 400.05n {vdd})
vl6 level6 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl5 level5 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl4 level4 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl3 level3 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl2 level2 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl1 level1 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
vl0 level0 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)

xbias vdd 0 iref vdd 0 0 level7 level6 level5 level4 level3 level2 level1 level0
+ vbn vbp vbpc vbnc istep istep2 ilo ihi ilevel_dac on2 on1 on0 bias_gen
vistep istep 0 0.25
vistep2 istep2 0 0.25
vmlev ilevel_dac ilevel 0

* output branch into the freeze, the copy drain sunk by the bench
* 34 uA leaves about 16 uA of test current, held through the code changes.
xout vdd 0 copy_drain iout vbp vbpc vbnc 0 ilo ihi above_lo above_hi vdd fz_in out_mirror
icd copy_drain 0 dc 34u
vload load 0 0.55
rload iout load 500
cload iout load 200f
cdlo above_lo 0 5f
cdhi above_hi 0 5f
vhold hold 0 {vdd}
xfreeze vdd 0 fz_in hold ilevel above_level vbn vbp vbpc vbnc freeze
cdlev above_level 0 5f

.control
save v(vdd) i(vmlev)
tran 10p 500n 0 100p
let level_ua = i(vmlev)*1e6
meas tran at_127 avg level_ua from=90n to=100n
meas tran at_128 avg level_ua from=190n to=200n
meas tran at_255 avg level_ua from=290n to=300n
meas tran at_0 avg level_ua from=390n to=400n
meas tran at_128_up avg level_ua from=490n to=500n

* last sample more than a quarter code (0.03125 uA) from the final value after each change
let out_128 = (abs(level_ua - at_128) gt 0.03125)*(time gt 100n)*(time lt 200n)
let out_255 = (abs(level_ua - at_255) gt 0.03125)*(time gt 200n)*(time lt 300n)
let out_0 = (abs(level_ua - at_0) gt 0.03125)*(time gt 300n)*(time lt 400n)
let out_128_up = (abs(level_ua - at_128_up) gt 0.03125)*(time gt 400n)
let settle_128_ns = vecmax(out_128*time)*1e9 - 100
let settle_255_ns = vecmax(out_255*time)*1e9 - 200
let settle_0_ns = vecmax(out_0*time)*1e9 - 300
let settle_128_up_ns = vecmax(out_128_up*time)*1e9 - 400
print at_127 at_128 at_255 at_0 at_128_up
print settle_128_ns settle_255_ns settle_0_ns settle_128_up_ns
.endc
.end
