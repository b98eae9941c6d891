* top level with the level bits LSB first
.subckt banmira vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
+ inject2 freeze_en hold above_level level0 level1 level2 level3 level4 level5 level6 level7
.ends banmira

* top level before the freeze
.subckt banmira_old vdd vss iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
+ ref0 ref1 ref2 ref3 ref4 ref5
.ends banmira_old
