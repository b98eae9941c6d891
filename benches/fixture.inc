* Banmira bench fixture: the DUT, its trim pins, the DAC at iin and the next stage at iout
.include ../ip/banmira.spice

* trim pins, code 4 unless a corner sets trim_code
.param trim_code=4
Vt2 trim2 0 {vdd*floor(trim_code/4)}
Vt1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}

* level DAC pins, code 0 unless a corner sets level_code
.param level_code=0
Vl7 level7 0 {vdd*floor(level_code/128)}
Vl6 level6 0 {vdd*(floor(level_code/64) - 2*floor(level_code/128))}
Vl5 level5 0 {vdd*(floor(level_code/32) - 2*floor(level_code/64))}
Vl4 level4 0 {vdd*(floor(level_code/16) - 2*floor(level_code/32))}
Vl3 level3 0 {vdd*(floor(level_code/8) - 2*floor(level_code/16))}
Vl2 level2 0 {vdd*(floor(level_code/4) - 2*floor(level_code/8))}
Vl1 level1 0 {vdd*(floor(level_code/2) - 2*floor(level_code/4))}
Vl0 level0 0 {vdd*(level_code - 2*floor(level_code/2))}

* DAC at iin: 1 Mohm and 100 fF; i(vpin) is the current into the pin
Rdac dac 0 1meg
Cdac dac 0 100f
Vpin dac iin 0

* next stage at iout: 0.55 V through 500 ohm and 200 fF; i(vpout) is the current out of the pin
Vpout iout load 0
Rload load vload 500
Cload load vload 200f
Vload vload 0 0.55

Xdut vdd 0 iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi
+ inject2 freeze_en hold above_level level7 level6 level5 level4 level3 level2 level1 level0 banmira

* logic inputs behind the comparator outputs
Cdlo above_lo 0 5f
Cdhi above_hi 0 5f
Cdlev above_level 0 5f
