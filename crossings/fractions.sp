* Fraction of the test step that the freeze holds at S - E = 10 ns, at every trim code
.include ../benches/fixture.inc
.param vdd=1.2

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 1meg
Cref iref 0 100f

* The sequencer's order: baseline frozen at 100 ns, the step at 200 ns frozen 8 cycles later,
* then a trial step at 340 ns frozen two cycles later. Each edge crosses mid-supply 0.22 ns
* after its clock edge, as the co-simulation launches the sequencer's outputs.
Vten test_en 0 0
Vinj2 inject2 0 0
Vfen freeze_en 0 {vdd}
Vinj inject 0 pwl(0 0 200.195n 0 200.245n {vdd} 280.195n {vdd} 280.245n 0 340.195n 0 340.245n {vdd})
Vhold hold 0 pwl(0 0 100.195n 0 100.245n {vdd} 150.195n {vdd} 150.245n 0
+ 240.195n 0 240.245n {vdd} 280.195n {vdd} 280.245n 0 350.195n 0 350.245n {vdd})
Isrc 0 dac dc 0

.save @n.xdut.xfreeze.xm_copy.nsg13_lv_nmos[ids]
.control
set fractions = ( )
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code=$code
  reset
  tran 20p 400n 0 200p
  let held = @n.xdut.xfreeze.xm_copy.nsg13_lv_nmos[ids]
  meas tran held_base avg held from=130n to=145n
  meas tran held_settled avg held from=265n to=278n
  meas tran held_trial avg held from=375n to=395n
  let fraction = (held_trial - held_base)/(held_settled - held_base)
  set fractions = ( $fractions $&fraction )
  let step_ua = (held_settled - held_base)*1e6
  print step_ua
end

echo "fraction_code0 = $fractions[1]"
echo "fraction_code1 = $fractions[2]"
echo "fraction_code2 = $fractions[3]"
echo "fraction_code3 = $fractions[4]"
echo "fraction_code4 = $fractions[5]"
echo "fraction_code5 = $fractions[6]"
echo "fraction_code6 = $fractions[7]"
echo "fraction_code7 = $fractions[8]"
.endc
.end
