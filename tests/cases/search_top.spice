* top level with the reference bits LSB first
.subckt banmira vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
+ ref0 ref1 ref2 ref3 ref4 ref5
.ends banmira

* top level before the reference DAC
.subckt banmira_old vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
.ends banmira_old
