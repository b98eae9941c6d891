* Banmira input-referred noise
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

Isrc 0 dac dc 0 ac 1

* 1 V per A of the current out of iout
Hsense sense 0 Vpout 1
Rsense sense 0 1meg

.control
ac lin 1 1meg 1meg
let h1 = mag(i(vpout))
noise v(sense) Isrc lin 1 1meg 1meg
setplot noise1
let out_a = onoise_spectrum
let in_pa_rthz = out_a/ac1.h1*1e12
print in_pa_rthz
.endc
.end
