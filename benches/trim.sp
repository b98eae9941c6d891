* Banmira cutoff at every trim code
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

.save i(vpout)
.control
set cutoffs = ( )
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code=$code
  reset
  ac dec 50 100k 2g
  let gdb = db(i(vpout))
  meas ac g0 find gdb at=100k
  let lvl = g0 - 3.0103
  meas ac f3db when gdb=lvl fall=1
  let f3db_mhz = f3db/1e6
  set cutoffs = ( $cutoffs $&f3db_mhz )
end

echo "f3db_code0_mhz = $cutoffs[1]"
echo "f3db_code1_mhz = $cutoffs[2]"
echo "f3db_code2_mhz = $cutoffs[3]"
echo "f3db_code3_mhz = $cutoffs[4]"
echo "f3db_code4_mhz = $cutoffs[5]"
echo "f3db_code5_mhz = $cutoffs[6]"
echo "f3db_code6_mhz = $cutoffs[7]"
echo "f3db_code7_mhz = $cutoffs[8]"

* range against the middle code
let range_low_pct = 100*($cutoffs[1]/$cutoffs[5] - 1)
let range_high_pct = 100*($cutoffs[8]/$cutoffs[5] - 1)
print range_low_pct range_high_pct

* smallest and largest step between neighbouring codes
compose cutoff values $cutoffs
let steps = 100*(cutoff[1,7]/cutoff[0,6] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
print step_min_pct step_max_pct
.endc
.end
