* Banmira top level
.include bias_gen.spice
.include in_buf.spice
.include core.spice
.include out_mirror.spice

.subckt banmira vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi ref5 ref4 ref3 ref2 ref1 ref0
Xbias vdd vss iref trim2 trim1 trim0 ref5 ref4 ref3 ref2 ref1 ref0 vbn vbp vbpc vbnc istep ilo ihi cap_on2 cap_on1 cap_on0 bias_gen
Xin vdd vss iin nodea vbn vbp vbpc istep inject in_buf
Xcore vdd vss nodea g2 copy_drain vbp vbpc vbnc cap_on2 cap_on1 cap_on0 core
Xout vdd vss copy_drain iout vbp vbpc vbnc test_en ilo ihi above_lo above_hi out_mirror
.ends banmira
