* Banmira output compliance: DC gain against the load voltage
.include fixture.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

* normal mode
Vinj inject 0 0
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0

Isrc 0 dac dc 0

.save i(vpout) v(iin) v(vdd)
.control
op
let iin_v = v(iin)
print iin_v
let supply = v(vdd)
set sweep_end = $&supply

* load swept from 0 to vdd at -5 and +5 uA into the DAC node
alter Isrc dc=-5u
dc Vload 0 $sweep_end 5m
alter Isrc dc=5u
dc Vload 0 $sweep_end 5m
let gain = (dc2.i(vpout) - dc1.i(vpout))/10u
wrdata compliance.dat gain
.endc
.end
