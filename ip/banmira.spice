* Banmira top level
.include bias_gen.spice
.include in_buf.spice
.include core.spice
.include out_mirror.spice
.include freeze.spice

.subckt banmira vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
+ inject2 freeze_en hold above_level level7 level6 level5 level4 level3 level2 level1 level0
Xbias vdd vss iref trim2 trim1 trim0 level7 level6 level5 level4 level3 level2 level1 level0
+ vbn vbp vbpc vbnc istep istep2 ilo ihi ilevel cap_on2 cap_on1 cap_on0 bias_gen
Xin vdd vss iin nodea vbn vbp vbpc istep inject istep2 inject2 in_buf
Xcore vdd vss nodea g2 copy_drain vbp vbpc vbnc cap_on2 cap_on1 cap_on0 core
Xout vdd vss copy_drain iout vbp vbpc vbnc test_en ilo ihi above_lo above_hi freeze_en fz_in out_mirror
Xfreeze vdd vss fz_in hold ilevel above_level vbn vbp vbpc vbnc freeze
.ends banmira
