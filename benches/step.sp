* Banmira step response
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

* 10 uA input step with a 1 ns edge
Isrc 0 dac pwl(0 0 50n 0 51n 10u)

.save i(vpout)
.control
tran 20p 250n
let iout = i(vpout)
wrdata step_response.dat iout
meas tran before avg iout from=40n to=50n
meas tran after avg iout from=220n to=250n
meas tran peak max iout from=50n to=150n
let rise = after - before
* A step that comes out inverted is a polarity fault, so it reads as a large overshoot.
let overshoot_pct = 100*((peak - before)/rise - 1) + 1000*(rise lt 0)
print overshoot_pct
.endc
.end
