* Banmira AC response and input impedance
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

Isrc 0 dac dc 0 ac 1

.save i(vpin) i(vpout) v(iin)
.control
ac dec 50 100k 2g

* gain with its sign: current out of iout over the source current into iin
let h = i(vpout)
let gdb = db(h)
wrdata ac_response.dat gdb
let f = real(frequency)
let hre = real(h)
meas ac dc_gain find hre at=100k
meas ac g0 find gdb at=100k
let lvl = g0 - 3.0103
meas ac f3db when gdb=lvl fall=1
let f3db_mhz = f3db/1e6
print f3db_mhz

* DC gain with its sign, and the stopband at eight times the cutoff
let dc_gain_db = g0 + 100*(dc_gain lt 0)
print dc_gain_db
let fstop = 8*f3db
meas ac gstop find gdb at=$&fstop
let stop_db = gstop - g0
print stop_db

* deviation from the 0 dB, 50 MHz Butterworth
let ideal = -10*log10(1 + (f/50e6)^4)
let berr = abs(gdb - ideal)
meas ac berr_max max berr from=1e6 to=100e6
* An inverted gain is a polarity fault, so it must not read as a small error.
let butter_err_db = berr_max + 100*(dc_gain lt 0)
print butter_err_db

* deviation from a Butterworth at the measured cutoff and DC gain
let serr = abs(gdb - g0 + 10*log10(1 + (f/f3db)^4))
let flo = f3db/10
let fhi = 2*f3db
meas ac serr_max max serr from=$&flo to=$&fhi
let shape_err_db = serr_max + 100*(dc_gain lt 0)
print shape_err_db

* input impedance at 1 MHz
let zin = abs(v(iin)/i(vpin))
meas ac zin_ohm find zin at=1e6
let zin_kohm = zin_ohm/1e3
print zin_kohm
.endc
.end
