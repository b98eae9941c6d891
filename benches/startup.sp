* Banmira start-up with the input held at +10 uA
.include fixture.inc
.param vdd=1.2

* supply and reference ramp from 0 in 100 ns
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref pwl(0 0 100n 10u)
Rref iref 0 1meg
Cref iref 0 100f

Vinj inject 0 0
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 0
Vhold hold 0 0

* An idle input would read near 0 at iout even with the bias off, so the input is held at
* +10 uA and the bench fails unless iout ends within 1 dB of it.
Isrc 0 dac 10u

.save i(vpout)
.control
tran 0.2n 2u
let iout = i(vpout)
meas tran final avg iout from=1.8u to=2u
let err = abs(iout - final)
meas tran last_out when err=1u cross=last
let in_band = (final gt 8.913u) and (final lt 11.22u)
let final_ua = final*1e6
* iout may already be in its band when vdd reaches 90%, which counts as 0 ns
let after_90 = last_out - 90n
let settle_ns = after_90*(after_90 gt 0)*1e9 + 1e6*(1 - in_band)
print final_ua settle_ns
.endc
.end
