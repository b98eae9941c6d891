* Banmira idle supply power
.include fixture.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

Vinj inject 0 0
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0

Isrc 0 dac 0

.save i(vdd) v(vdd)
.control
tran 1n 400n
let supply = -i(vdd)*v(vdd)
meas tran pavg avg supply from=200n to=400n
let power_mw = pavg*1e3
print power_mw
.endc
.end
