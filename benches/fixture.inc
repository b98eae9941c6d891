* Banmira bench fixture: the DUT, its trim pins, the DAC at iin and the next stage at iout
.include ../ip/banmira.spice

* trim pins, code 4 unless a corner sets trim_code
.param trim_code=4
Vt2 trim2 0 {vdd*floor(trim_code/4)}
Vt1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}

* low reference DAC pins, code 40 (10 uA) unless a corner sets ref_code
.param ref_code=40
Vr5 ref5 0 {vdd*floor(ref_code/32)}
Vr4 ref4 0 {vdd*(floor(ref_code/16) - 2*floor(ref_code/32))}
Vr3 ref3 0 {vdd*(floor(ref_code/8) - 2*floor(ref_code/16))}
Vr2 ref2 0 {vdd*(floor(ref_code/4) - 2*floor(ref_code/8))}
Vr1 ref1 0 {vdd*(floor(ref_code/2) - 2*floor(ref_code/4))}
Vr0 ref0 0 {vdd*(ref_code - 2*floor(ref_code/2))}

* DAC at iin: 1 Mohm and 100 fF; i(vpin) is the current into the pin
Rdac dac 0 1meg
Cdac dac 0 100f
Vpin dac iin 0

* next stage at iout: 0.55 V through 500 ohm and 200 fF; i(vpout) is the current out of the pin
Vpout iout load 0
Rload load vload 500
Cload load vload 200f
Vload vload 0 0.55

Xdut vdd 0 iref trim2 trim1 trim0 iin iout inject test_en above_lo above_hi ref5 ref4 ref3 ref2 ref1 ref0 banmira

* logic inputs behind the comparator outputs
Cdlo above_lo 0 5f
Cdhi above_hi 0 5f
