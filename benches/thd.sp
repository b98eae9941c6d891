* Banmira distortion at 10 MHz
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

* 10 MHz, 10 uA peak
Isrc 0 dac sin(0 10u 10meg)

.save i(vpout)
.control
tran 50p 1u

* The last 800 ns hold exactly 8 periods. Their fourier is taken at 1.25 MHz, so the
* signal's harmonics are terms 8, 16, 24, 32 and 40.
set nfreqs=41
set fourgridsize=8192
let iout = i(vpout)
fourier 1.25meg iout
let mag = fourier11[1]
let fund = mag[8]
let hsum = mag[16]^2 + mag[24]^2 + mag[32]^2 + mag[40]^2
let thd_dbc = 20*log10(sqrt(hsum)/fund)
let fund_ua = fund*1e6
print fund_ua thd_dbc
.endc
.end
