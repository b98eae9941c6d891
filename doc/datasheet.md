# Banmira datasheet

Banmira is a current-mode second-order Butterworth low-pass filter with a 50 MHz cutoff, in IHP
SG13G2 for a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). It sits between the auxiliary transmit
DAC's current output and the next stage and takes out the DAC's images and edges. The signal stays a
current from pin to pin. Two wide-swing cascode current-mirror lossy integrators, each with a
cap_cmim on its gate node, sit in a loop closed by a cascoded PMOS current inverter, so the filter
needs no op-amp and no resistor in the signal path. A current into `iin` comes out of `iout` at
0 dB.

The filter tests itself. In test mode a small sequencer steps an on-chip 16 uA current into the
input and a window comparator judges the output current against 10 and 22 uA, so a tester needs
only a clock, a start pin and two result pins. The cutoff has a 3-bit trim that switches MIM
segments on both integrating nodes, about 5 to 8% a code, and the sequencer can set it by a search
on the filter's own step response. The search compares test currents that a switched-current memory
(the freeze) holds at a clock edge with the levels of an 8-bit current DAC, so neither the
comparator's delay nor the filter's offset and gain enter its decision.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the filter and the comparator |
| iref | in | 10 uA into the pin | reference current, fed in the benches through 1 Mohm and 100 fF |
| trim2, trim1, trim0 | in | static CMOS | cutoff trim, code 4 (100) nominal; a higher code connects less capacitance and raises the cutoff |
| iin | in | signal current into the pin, ±10 uA peak | a low-impedance node at 0.22 to 0.30 V |
| iout | out | signal current out of the pin | DC at the load's level, see the compliance table |
| inject | in | CMOS, from the sequencer | steers the 16 uA step into the input |
| test_en | in | CMOS, from the sequencer | steers the output branch into the window comparator |
| inject2 | in | CMOS, from the sequencer | steers a second 16 uA step into the input, on top of the first, for the high comparator's check |
| freeze_en | in | CMOS, from the sequencer | steers the output branch into the freeze |
| hold | in | CMOS, from the sequencer | high: the freeze holds the test current; low: it tracks |
| level7 to level0 | in | CMOS, from the sequencer | the level DAC, 0.125 uA a code into the freeze's comparison node |
| above_lo, above_hi | out | CMOS, to the sequencer | the output current is above 10 uA, above 22 uA |
| above_level | out | CMOS, to the sequencer | the held test current plus a pedestal of about 4 uA is above the level DAC's current |

The sequencer (`rtl/banmira_seq.sv`) is a separate digital block:

| Port | Direction | Notes |
|---|---|---|
| clk | in | bench clock, 200 MHz |
| rst_n | in | asynchronous reset, active low, clears every output |
| start | in | a rising edge runs the test once, synchronised by two flops |
| search | in | a rising edge runs the cutoff search, its window check and then the test, once after reset, synchronised by two flops |
| check | in | a rising edge runs the level measurements, the window check and the test at the pins' code, synchronised by two flops |
| trim_pins[2:0] | in | the trim pins, passed to trim until a search runs |
| above_lo, above_hi, above_level | in | from the filter, each synchronised by two flops |
| inject, inject2, test_en, freeze_en, hold | out | to the filter; inject and hold come from flops of one kind and load |
| level[7:0] | out | the level DAC's code: 2D when measuring code D, 2L + 1 in a trial at level L, 0 otherwise |
| trim[2:0] | out | the filter's trim, also on three pins for the tester: the pins' code until a search runs, then the code found, held until reset |
| search_done, in_range | out | search_done rises when the window check ends; in_range is then high if the code passed it |
| test_pass, test_fail | out | both low until the verdict, then exactly one high until reset |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| reference current | 10 uA |
| input | DAC current source, 1 Mohm and 100 fF at the pin, ±10 uA peak signal |
| output load | the next stage's node at 0.55 V through 500 ohm and 200 fF |
| trim | code 4 unless stated |
| bench clock | 200 MHz, 100 ps edges through 50 ohm |

The corners of the sign-off are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot
(ss, 1.08 V, 85 C), fast_hot (ff, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -20 C). The resistors and
MIMs are typical at typical, wcs at the three 1.08 V corners and bcs at fast_cold.

## Results

Every figure below names where it comes from. "Extracted" means the whole filter with the core
simulated from its drawn and extracted layout and bias_gen, in_buf and out_mirror as schematics with
estimated wire loads. Unless a line says otherwise, figures come from the whole sign-off run
`signoff run signoff/banmira.toml` made by `.ci/run` on a clean clone on 2026-12-26, whose table is
`build/signoff/banmira/spec/table.md`. Minimum and maximum are over the five corners, and typical is
the typical corner.

| Parameter | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|
| -3 dB frequency, trim code 4 | 40.2 | 51.8 | 65.0 | MHz | 37 to 68 | ac, extracted |
| deviation from the ideal 0 dB, 50 MHz Butterworth, 1 to 100 MHz | | 0.45 | | dB | at most 1.5, typical | ac, extracted |
| deviation from a Butterworth at the measured cutoff, f3db/10 to 2 f3db | 0.07 | 0.07 | 0.39 | dB | at most 1.0 | ac, extracted |
| DC current gain, with its sign | -0.24 | -0.08 | -0.08 | dB | within 0.3 dB at fast_hot (project row) | ac, extracted |
| gain at eight times the cutoff | -37.3 | -36.3 | -35.1 | dB | at most -33 (project row) | ac, extracted |
| input impedance at 1 MHz | 0.66 | 0.80 | 0.99 | kohm | at most 3 | ac, extracted |
| THD, 10 MHz, 10 uA peak, at 1.08 V | -50.0 | -47.8 | -44.8 | dBc | at most -40 | thd, extracted |
| supply power, input idle, 1.2 V | | 0.603 | | mW | at most 1.1, typical | power, extracted |
| overshoot for a 10 uA step | 4.0 | 5.2 | 5.9 | % | at most 10 | step, extracted |
| start-up, supply at 90% to iout within 1 uA | 205 | 235 | 276 | ns | at most 1000 | startup, extracted |
| iout after start-up with +10 uA in | 9.43 | 9.90 | 10.02 | uA | 8.91 to 11.22 (project row) | startup, extracted |
| input-referred noise at 1 MHz, from `.noise` | | 10.8 | | pA/√Hz | at most 10 (stretch, missed) | noise, extracted |
| test sequence reports PASS, and FAIL at +8 and -8 uA | 1 | 1 | 1 | | 1 | testmode, extracted, sequencer RTL in d_cosim |

The gain error and offset come from the mismatch bench, 40 fixed-seed samples at slow_cold on the
extracted core, each with ±10 uA input steps and then the test sequence in co-simulation. The figures
are the mean less and plus three sigma.

| Parameter | mean - 3σ | mean | mean + 3σ | σ | Specification |
|---|---|---|---|---|---|
| DC current gain error (dB) | -0.287 | -0.117 | +0.054 | 0.057 | ±0.7 |
| output offset current (uA) | -1.87 | -0.04 | +1.79 | 0.61 | ±3 |

Every one of the 40 samples meets both rows and reads PASS in the test. The noise figure comes from
`.noise` of the whole filter at typical, because ngspice's devices are silent in a transient run and
it has no periodic noise analysis. The filter is not clocked in normal mode, so no noise folding is
left out.

### Power by block

From a copy of the power bench with each block's supply fed through its own 0 V source, run by hand
at typical (`signoff sim`, extracted core, input idle, normal mode) before the capacitor trim, when
the whole filter drew 0.595 mW. The level DAC and the second step raise bias_gen to 0.256 mW
(block_bias), and the freeze, which draws 145 uA at typical whether or not a search runs
(block_freeze), adds about 0.17 mW, so the power bench now reads 0.751 mW. The split was not run
again. The reference current itself is not counted.

| Block | Power (mW) |
|---|---|
| bias_gen, before the level DAC and the second step | 0.184 |
| in_buf | 0.083 |
| core | 0.120 |
| out_mirror, with the idle comparator | 0.196 |
| whole filter, before the freeze | 0.595 |
| whole filter now (power bench) | 0.751 |

## Input node and output compliance

The input node is the source of a common-gate device, and its DC level is what the DAC's output sees.
The output is a cascoded branch. We define the compliance as the range of load voltage, contiguous
with 0.55 V, over which the DC current gain stays within 0.1 dB of its value at 0.55 V. The
compliance bench (`benches/compliance.sp`, with its search in `benches/compliance.py`) sweeps the
load from 0 V to vdd at +5 and -5 uA and runs at every corner in the sign-off (extracted core).

| Corner | iin (V) | gain at 0.55 V (dB) | Low end (V) | High end (V) |
|---|---|---|---|---|
| typical | 0.257 | -0.08 | 0.363 | 0.935 |
| slow_cold | 0.217 | -0.10 | 0.356 | 0.844 |
| slow_hot | 0.304 | -0.13 | 0.408 | 0.790 |
| fast_hot | 0.304 | -0.24 | 0.407 | 0.790 |
| fast_cold | 0.221 | -0.08 | 0.328 | 1.072 |

The output holds its DC gain within 0.1 dB of the 0.55 V value for any load voltage from 0.42 V to
0.78 V at every corner. The sign-off holds exactly this band with two rows (output_band_low at most
0.42 V, output_band_high at least 0.78 V), and the input node with a third (input_level, 0.2 to
0.32 V). The hot corners set both ends. There the output copy in the core sits about 0.1 V up on
its degeneration resistor and needs its own saturation voltage above that, and the cascode adds at
least another 0.12 V. Note that the gain criterion sees the PMOS return only weakly. With no input,
the output's DC current moves by up to +1.06 uA at 0.35 V and -0.73 uA at vdd - 0.35 V against its
value at 0.55 V (fast_hot and slow_hot, from the output stack deck on the schematic core, run by
hand). The design notes compare the band with the design target.

## Trim

The trim switches capacitance. Each integrating node carries three cap_cmim segments beside its
main MIM, weighted 1, 2.08 and 4.28, each with its bottom plate switched to vss by an NMOS. Segment
k of both nodes is connected while trim bit k is low, so a higher code connects less capacitance and
raises the cutoff. The segments of the two nodes keep one ratio, so the trim moves the cutoff and
leaves Q. The unit current stays at 25 uA at every code, and every code has the operating point of
code 4. Cutoff at every code, from the trim bench (`benches/trim.sp`, the AC response at each code
in one run), in MHz, extracted core:

| Code | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 40.73 | 36.84 | 31.74 | 31.75 | 51.48 |
| 1 | 42.84 | 38.79 | 33.39 | 33.36 | 54.08 |
| 2 | 45.44 | 41.20 | 35.43 | 35.33 | 57.27 |
| 3 | 48.12 | 43.71 | 37.54 | 37.36 | 60.55 |
| 4 | 51.82 | 47.18 | 40.46 | 40.17 | 65.04 |
| 5 | 55.26 | 50.43 | 43.19 | 42.76 | 69.20 |
| 6 | 59.69 | 54.65 | 46.72 | 46.10 | 74.53 |
| 7 | 64.34 | 59.11 | 50.45 | 49.58 | 80.10 |
| code 0 against code 4 (%) | -21.4 | -21.9 | -21.6 | -21.0 | -20.9 |
| code 7 against code 4 (%) | +24.2 | +25.3 | +24.7 | +23.4 | +23.2 |
| smallest and largest step (%) | 5.2, 8.0 | 5.3, 8.4 | 5.2, 8.2 | 5.1, 7.8 | 5.0, 7.7 |

The sign-off holds code 0 at -20% or lower, code 7 at +20% or higher, and every step between 3 and
9% at every corner. With this range a part at fast_hot (40.2 MHz at code 4) reaches 49.6 MHz at
code 7, and one at fast_cold (65.0 MHz) comes down to 51.5 MHz at code 0. The trim is static, set
once at test from the pins or by the sequencer's search.

## Self-test

The test needs only the bench clock, `rst_n`, `start` and the two result pins. A rising `start`
raises `test_en`, which steers the output branch (the x2 copy and its return together) from `iout`
into the window comparator, so the test judges exactly the current that the pin would carry. The
on-chip 16 uA steps come from the same PMOS array as the 10 uA and 22 uA references, and are sourced
into the input node, so a good filter gives a test current of +16 uA for one step and +32 uA for
both.

| Step | Edges (5 ns each) | inject, inject2 | Check | Must read |
|---|---|---|---|---|
| baseline | 8 from the edge that raises test_en | low, low | last edge | below 10 uA |
| first step | 8 from E0 | high, low | E0 + 8, settled | 10 to 22 uA |
| second step on top | 4 | high, high | E0 + 12 | above 22 uA, both comparators high |
| gap | 8 | low, low | | |
| early step | from E1 | high, low | E1 + 3, 15 ns after the step | 10 to 22 uA |
| verdict | E1 + 5 | low, low | | test_pass or test_fail latches |

The comparator outputs pass through a two-flop synchroniser, so a value captured at edge N is
judged at edge N + 2. The verdict holds until `rst_n` falls, and a second `start` before reset is
ignored. Reset clears every output at once.

The test screens a filter whose DC gain or offset puts the settled step outside 10 to 22 uA (for
example a gain below about -4 dB, or an offset beyond about ±6 uA), a filter too slow to reach
10 uA within 15 ns (a cutoff below about 19 MHz), a missing bias or step, and a comparator output
stuck at either level: above_lo moves both ways in every test, and above_hi must rise on the second
step. The test alone does not screen a filter that is too fast: a cutoff above 68 MHz still reads
inside the window at 15 ns. It also does not measure the cutoff, the THD, the noise or the input
impedance, and it reads the output with the test cascode in place of the pin's load, so an `iout`
compliance fault is not seen. The cutoff window is the search's and the check's job.

### Cutoff search and check

A rising `search` makes the sequencer set the trim itself before it runs the test, and a rising
`check` judges the pins' code without a search. Both first steer the output branch into the freeze
(`freeze_en`) and measure two levels by successive approximation on the level DAC (0.25 uA a code):
the baseline i0, frozen with no step, and the settled step i1, frozen 8 cycles after `inject`
rises. The freeze adds a pedestal of about 4 uA, so readings span about -4 to +27 uA of test
current, and a reading at either end of that range fails the part. Each level then lies a fixed
fraction of the step above the baseline, L = round(i0 + r (i1 - i0)), so the filter's offset and
gain leave the decision. A trial launches the step at a clock edge, freezes the test current two
cycles later and compares the held current with the level at leisure, so the comparator's delay
leaves it too. The search runs three trials MSB first on the trim code and keeps a code where its
trial reads slow. The window check at the code found runs one trial at the 55 MHz level and one at
the 45 MHz level. search_done and in_range then rise, and in range the test runs at that code,
while out of range test_fail latches at once. The fractions (0.910, 0.941 and 0.832) were set once
on the typical transistor filter. The search, its check and the test take 1152.8 ns from the rise of
search.

| Search figure | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold | Source |
|---|---|---|---|---|---|---|---|
| code found, from code 3 on the pins | | 3 | 5 | 7 | 7 | 0 | search, extracted |
| -3 dB frequency at the code found (MHz) | 45 to 55 | 48.2 | 50.5 | 50.6 | 49.7 | 51.5 | search, extracted |
| in range after the window check | 1 | 1 | 1 | 1 | 0 | 0 | search, extracted |
| search and test, from search to the verdict (ns) | at most 2000 | 1153 | 1153 | 1153 | 988 | 988 | search, extracted |

The searched cutoff lies inside 45 to 55 MHz at every corner. The window check reads good parts out
of range at fast_hot and fast_cold, and a check at slow_hot reads a part at code 6 (46.72 MHz) too
slow, because the freeze's instant and in_buf's launch spread by -0.38 to +0.26 ns over the corners,
which moves what the fractions mark by -11.8 to +4.1% (fractions deck at each corner). At fast_hot
the 45 MHz level marks about 50.7 MHz, above the 49.7 MHz that the top code gives there. This is
listed as open. At typical and slow_cold the check's verdict at every code agrees with 45 to 55 MHz
except within 3% of a limit (check input at each code, run outside CI).

On the 40 mismatch samples at slow_cold (search bench, run outside CI), every part reads in range
and passes the test. The searched cutoff lies between 49.9 and 55.1 MHz (mean 52.9, sigma 2.0
MHz), above 55 MHz in one sample by 0.3%, and its correlation with the part's offset is +0.07.

The test passes at every corner and in every one of the 40 mismatch samples (extracted core, with
the sequencer's RTL in co-simulation), and it fails a part held at +8 uA (24 uA after the step) and
at -8 uA (8 uA after the step) at every corner. The early check keeps at least 4.6 ns between
above_lo rising and the edge that samples it (testmode, slow_hot). The co-simulation launches inject
and hold 0.22 ns after their clock edge, the typical clock-to-Q of the kit's sg13g2_dfrbpq_1. At
fast_hot the +8 uA part settled at 22.1 uA in the last measurement (testmode waveforms, run by
hand), only 0.1 uA above the high reference, so the high screen is tight there. This is listed as
open.

The sequencer's own sign-off, from the same run:

| Figure | Limit | Value |
|---|---|---|
| RTL bench failures, 220 scenarios (parts of the test, searched and checked parts, reset and ignore cases, each part at three comparator delays) against a reference model | 0 | 0 |
| unknown outputs after reset in Icarus, reset asserted in every phase | 0 | 0 |
| worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate (ns) | at least 0 | 0.672 |
| worst hold slack, same corners (ns) | at least 0 | 0.052 |
| detailed router violations | 0 | 0 |

The flow is the stock OpenROAD flow on the ihp-sg13g2 platform with a 200 MHz clock (`flow/run.sh`).
In the sign-off run it placed 1123 cells in a block of 255.0 by 255.0 um.

## Model

A behavioural model (`model/banmira.py`) carries the records too long for a transistor run. At each
corner it fits each block from its own runs through the corner's models and netlists: the extracted
core among its real neighbours, from currents injected at node A and at g2, and in_buf and
out_mirror from their own subcircuits. It then compares its cutoff with an AC run of the whole
filter (the `model` bench, in every sign-off run).

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold | Specification |
|---|---|---|---|---|---|---|
| model -3 dB frequency (MHz) | 51.47 | 46.82 | 40.43 | 40.38 | 64.58 | |
| transistor -3 dB frequency, same run (MHz) | 51.91 | 47.27 | 40.53 | 40.23 | 65.15 | |
| cutoff error (%) | 0.84 | 0.96 | 0.23 | 0.37 | 0.87 | at most 5 |
| yield of 1000 samples at 1.08 V (%) | 100 | 100 | 100 | 100 | 100 | at least 99 (stretch) |
| DC gain error at 1.08 V, mean and σ (dB) | -0.084, 0.051 | -0.090, 0.053 | -0.130, 0.047 | -0.237, 0.047 | -0.071, 0.055 | |
| offset at 1.08 V, mean and σ (uA) | -0.09, 0.67 | -0.11, 0.70 | -0.19, 0.58 | -0.21, 0.60 | -0.02, 0.76 | |
| cutoff σ at 1.08 V (MHz) | 0.41 | 0.40 | 0.30 | 0.29 | 0.54 | |
| THD at 1.08 V (dBc) | -50.2 | -48.5 | -47.7 | -53.7 | -53.2 | |
| input-referred noise at 1 MHz (pA/√Hz) | 10.9 | 10.4 | 11.0 | 11.2 | 10.8 | |

The yield counts the samples that meet the cutoff, gain error, offset and THD rows. At slow_cold the
model's sigma stands beside the 40-sample transistor run:

| Figure | model, 1000 samples | transistor, 40 samples | ratio |
|---|---|---|---|
| DC current gain error σ (dB) | 0.053 | 0.057 | 0.93 |
| offset σ (uA) | 0.70 | 0.61 | 1.15 |
| DC current gain error mean (dB) | -0.090 | -0.117 | |
| offset mean (uA) | -0.11 | -0.04 | |

The model's THD reads 1.8 to 5.5 dB lower than the transistor thd bench, because its two-state loop
holds only the core's static curves and leaves out in_buf's and out_mirror's distortion and the
copies' excess phase. Treat it as a lower bound.

`make spectra` runs the model at 1.08 V at each corner and draws the 65,536-point spectrum of the
10 MHz, 10 uA tone and the histograms of the 1000 samples. It ran outside CI with the model as committed, and its figures equal
those of the model bench's 1.08 V runs in the sign-off run:

| Corner | THD (dBc) | HD2 (dBc) | HD3 (dBc) | cutoff mean (MHz) | cutoff σ (MHz) | yield (%) |
|---|---|---|---|---|---|---|
| typical | -50.2 | -51.4 | -56.7 | 50.88 | 0.41 | 100 |
| slow_cold | -48.5 | -53.2 | -50.3 | 46.83 | 0.40 | 100 |
| slow_hot | -47.7 | -48.5 | -55.1 | 40.44 | 0.30 | 100 |
| fast_hot | -53.7 | -56.9 | -56.6 | 40.38 | 0.30 | 100 |
| fast_cold | -53.2 | -54.9 | -58.0 | 63.39 | 0.54 | 100 |

![Model spectra at 1.08 V](model_spectrum.png)

![Model histograms at 1.08 V](model_histograms.png)

## Area

The drawn core (both integrators with their MIMs, the feedback inverter, the node-B source and the
x2 output copy, with the trim segments and their switches) is 88.5 by 109.7 um (9,712 um², from the
built GDS of `layout/core.py`), with 476 fF of extracted wiring capacitance. It passes the kit's DRC
and LVS, and the project's own LU.b and wide-line spacing script. bias_gen, in_buf, out_mirror and the
freeze are not drawn, and the gate and resistor area below was counted before the level DAC, the
second step and the freeze were added. They hold 5,740 um² of gate and resistor area, mostly long-channel arrays, and we
estimate them at two to three times that once drawn, so the whole filter comes to about 0.02 mm². The
sequencer's cells took 1,909 um² before the search on held levels, and the flow now places 1,123
cells in a 255 by 255 um block.

![Drawn core](core_layout.png)

## Plots

The transistor plots come from `make plots` (the ac and step benches at their corners and testmode
at typical, extracted core), drawn by `doc/plots.py`, on this tree outside the sign-off run. The
model's plots are above.

![AC response at the five corners](ac_response.png)

![Step response at the five corners](step_response.png)

![Production test at typical](testmode.png)

## Open items

The pending list (`signoff/pending`) holds every figure of the plan that is not met, with its
reason, and the sign-off run prints it. In short: the comparator's delay on a ramp (out of reach
after three recorded attempts) and its speed against the plan's 1 ns, the freeze's instant and its
decisions at slow_hot, the search's window check at fast_hot and fast_cold, the level DAC's settling
at the comparison node, the output compliance's low end, the integrator cascodes' headroom at
fast_hot (the DC gain there is met), the high screen's margin at fast_hot, in_buf's gain, the
feedback pole, bias_gen's power, test_en's kick on the output branch, the noise stretch row, the
crossing runs of the changed blocks and the fourth-order version.
