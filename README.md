# Banmira

Banmira is a current-mode second-order Butterworth low-pass filter with a 50 MHz cutoff, for a
1.2 V supply (1.08 to 1.32 V, -20 to 85 C) in IHP SG13G2. It band-limits the output current of the
auxiliary transmit DAC of an optical-link chip. Two wide-swing cascode current-mirror lossy
integrators sit in a loop closed by a cascoded PMOS current inverter, and currents add and subtract
by KCL at shared nodes. A production self-test injects an on-chip 16 uA current step and judges the
output current with a window current comparator (10 and 22 uA), so the tester needs no precision
current meter. A small SystemVerilog sequencer runs the test.

```
 iref ─► bias_gen ─► vbn vbp vbpc vbnc (trimmed I_U)         istep ilo ihi (untrimmed)
           ▲ trim[2:0]
 iin ─► in_buf ──► (A) ─► integrator 1 ─► (B) ─► integrator 2 ─► g2 ─► out_mirror ─┬─► iout   (normal)
         ▲ inject     ▲                               │ x1 copy                      └─► window  (test_en)
         │            └──────── fb_inverter ◄─────────┘                                  │ above_lo, above_hi
         └──────────────── sequencer (SystemVerilog) ◄── clk, rst_n, start ◄────────────┘
```

A current into `iin` gives a current out of `iout` (0 dB). Node A joins the input buffer's
output, the fed-back current and integrator 1's diode. Node B joins integrator 1's copy, a PMOS
source of 2 I_U and integrator 2's diode, so KCL inverts the signal there. Each integrator is a
diode-connected cascode mirror whose gate node carries a cap_cmim, and every mirror device has an
rppd of about 4 kohm in its source. A current i into the diode gives a copy i/(1 + sτ) with
τ = C/gm_eff, where gm_eff = gm/(1 + gm R). With equal τ and a loop gain of 1, Q = 1/√2 and
ω0 = √2/τ. We make node A's capacitor larger than node B's, because unequal time constants lower Q
and so take back the excess phase of the mirrors without a lead in the signal path. I_U is 25 uA at
trim code 4. Integrator 2's x2 output copy sits in the drawn core, in one common-centroid array with
the diode and the feedback copy, and out_mirror steers its current to `iout` or, in test mode, into
the window comparator.

## Results

The core (both integrators, the feedback inverter, the node-B source and the x2 output copy) is
simulated from its drawn layout, extracted with wiring capacitance. bias_gen, in_buf and out_mirror
are schematics with estimated wire loads, which is why signoff reports each row "on the schematic".
The trim is at code 4. Every figure comes from the whole sign-off run `signoff run
signoff/banmira.toml` made by `.ci/run` on a clean clone of this tree on 2026-12-25 (its table is
`build/signoff/banmira/spec/table.md`), which ended SIGNOFF PASS. The datasheet
(`doc/datasheet.md`) gives the same figures with minimum, typical and maximum, and the ports,
compliance, trim and self-test in full.
The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C),
fast_hot (ff, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -20 C). The passives are typical at typical,
wcs at slow_cold, slow_hot and fast_hot, and bcs at fast_cold. The margin is the distance from the worst corner's
figure to the limit, and for a row with two limits also its share of the window.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold | Margin |
|---|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 37 to 68 | 51.8 | 47.1 | 40.4 | 40.1 | 65.1 | 2.9 MHz, 9.3% (fast_cold); 3.1 MHz, 10.0% at fast_hot |
| deviation from the 50 MHz Butterworth, 1 to 100 MHz (dB) | at most 1.5, typical | 0.42 | | | | | 1.08 dB |
| deviation from a Butterworth at the measured cutoff (dB) | at most 1.0 | 0.08 | 0.33 | 0.36 | 0.16 | 0.37 | 0.63 dB (fast_cold) |
| input impedance at 1 MHz (kohm) | at most 3 | 0.80 | 0.71 | 0.99 | 0.99 | 0.66 | 2.01 kohm (slow_hot) |
| THD, 10 MHz, 10 uA peak, 1.08 V (dBc) | at most -40 | -47.7 | -44.7 | -45.8 | -48.1 | -49.9 | 4.7 dB (slow_cold) |
| power, idle (mW) | at most 1.1, typical | 0.60 | | | | | 0.50 mW |
| step overshoot (%) | at most 10 | 5.2 | 4.1 | 4.3 | 4.3 | 6.0 | 4.0 points (fast_cold) |
| start-up, supply at 90% to within 1 uA (ns) | at most 1000 | 248 | 267 | 288 | 244 | 218 | 712 ns (slow_hot) |
| test mode (PASS idle, FAIL at +8 uA and at -8 uA) | 1 | 1 | 1 | 1 | 1 | 1 | |
| model cutoff against the transistor filter (%) | at most 5 | 1.02 | 1.26 | 0.60 | 0.06 | 0.97 | 3.7 points (slow_cold) |
| model yield, 1000 samples at 1.08 V (%) | at least 99 (stretch) | 100 | 100 | 100 | 100 | 100 | 1 point |
| input-referred noise at 1 MHz, from .noise (pA/√Hz) | at most 10 (stretch) | 10.8 | | | | | missed by 0.8 |

Rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold | Margin |
|---|---|---|---|---|---|---|---|
| DC gain at fast_hot (dB) | -0.3 to 0.3 | | | | -0.24 | | 0.06 dB, 11% |
| gain at eight times the cutoff (dB) | at most -33 | -36.5 | -35.4 | -35.3 | -35.2 | -37.5 | 2.2 dB (fast_hot) |
| iout after start-up with +10 uA in (uA) | 8.91 to 11.22 | 9.90 | 9.77 | 9.64 | 9.43 | 10.01 | 0.52 uA, 23% (fast_hot) |
| early-check margin of the test (ns) | at least 2 | 7.5 | 6.5 | 4.8 | 5.4 | 9.0 | 2.8 ns (slow_hot) |
| comparator follower loop ring after a 16 uA step (%) | at most 10 | 0.2 | 0.1 | 0.1 | 1.7 | 4.2 | 5.8 points (fast_cold) |
| comparator shunt loop ring after a 1 uA step (%) | at most 10 | 0.9 | 2.0 | 0.9 | 1.4 | 1.5 | 8.0 points (slow_cold) |
| lowest load voltage of the output band (V) | at most 0.42 | 0.363 | 0.356 | 0.408 | 0.407 | 0.328 | 12 mV (slow_hot) |
| highest load voltage of the output band (V) | at least 0.78 | 0.935 | 0.844 | 0.790 | 0.790 | 1.072 | 10 mV (fast_hot) |
| input node level (V) | 0.2 to 0.32 | 0.257 | 0.217 | 0.304 | 0.304 | 0.221 | 16 mV, 13% (fast_hot) |
| cutoff at trim code 0 against code 4 (%) | at most -15 | -18.2 | -16.8 | -17.7 | -17.4 | -17.8 | 1.8 points (slow_cold) |
| cutoff at trim code 7 against code 4 (%) | at least 0 | +7.0 | +3.2 | +0.7 | +4.6 | +7.4 | 0.7 points (slow_hot) |

The window reads low at 9 uA, high at 11 uA, below the high threshold at 21 uA and above it at
23 uA at every corner (block_window), and the test rejects an input held at +8 uA and at -8 uA at
every corner (testmode).

The mismatch run has 40 fixed-seed samples at slow_cold, each with ±10 uA input steps and then
the test sequence in co-simulation, on the extracted core.

| Row | Limit | mean - 3σ | mean + 3σ | Margin |
|---|---|---|---|---|
| DC current gain error (dB) | ±0.7 | -0.280 | +0.044 | 0.42 dB, 30% |
| output offset current (uA) | ±3 | -2.08 | +1.65 | 0.92 uA, 15% |
| test PASS in every sample that meets gain and offset | 1 | all 40 samples read 1 | | |

The core alone has a configuration of its own, `signoff/core.toml` (kind analog), which passed in
full (SIGNOFF PASS) on the same day: zero DRC errors in the kit's deck, an LVS match, extraction with
412 fF of wiring, and its own AC bench (`benches/core_ac.sp`, bench biases and the next stage's
cascode as load) at typical, slow_cold and fast_cold. The project's own rule script
(`layout/rules.py`) reports no LU.b and no wide-line spacing violation on the drawn core.

| Core figure | Limit | typical | slow_cold | fast_cold |
|---|---|---|---|---|
| -3 dB frequency, node A to copy_drain (MHz) | 40 to 70 | 51.3 | 46.7 | 63.5 |
| DC current ratio, node A to copy_drain | 0.97 to 1.03 | 1.001 | 1.001 | 1.001 |
| area (um²) | | 6761 | | |

The compliance and trim benches run at every corner. The output keeps its DC gain within 0.1 dB of
its 0.55 V value from 0.36 to 0.94 V at typical and from 0.41 to 0.79 V at slow_hot and fast_hot,
against the plan's 0.35 V to vdd - 0.35 V, and project rows hold the band at 0.42 V and 0.78 V. The
input node sits at 0.22 to 0.30 V. Trim code 0 lowers the cutoff by 16.8 to 18.2% and code 7 raises
it by 0.7 to 7.4%, short of the plan's +15%. The datasheet gives both per corner.

Every row of the specification is met. The figures of the plan that are not, each with its reason,
stand in `signoff/pending`, which the sign-off run prints: the output compliance's low end, the trim
above code 4, the integrator cascodes' headroom at fast_hot, the high screen's margin at fast_hot,
the comparator's speed, in_buf's gain, the feedback pole, bias_gen's power, test_en's kick on the
output branch and the noise stretch row. The block benches were also run at the crossings of the
specified ranges (`doc/crossings.md`).

## Sequencer

The sequencer has a self-checking testbench in Icarus (`tests/seq_tb.sv`). A behavioural filter gives
the test current as the closed-form step response of a second-order low-pass with a chosen cutoff,
DC gain and offset, evaluated every 10 ps, and two comparators with a delay of 2.3 to 3.2 ns turn it
into above_lo and above_hi. A reference model of the test sequence, written in the testbench,
predicts inject, test_en, test_pass and test_fail at every clock edge, and each part also carries
the verdict that the test must give it. Every output is compared at every falling clock edge, and
an output that changes away from a rising edge or a reset counts as a failure too.

| Parts and cases | Expected |
|---|---|
| 37, 50 and 68 MHz, nominal, and each at -0.7 dB and -3 uA with a 3.2 ns comparator and at +0.7 dB and +3 uA with a 2.3 ns one | PASS |
| settling at 8 uA (-8 uA offset), at 8.8 uA (-5.2 dB) and at 24 uA (+8 uA offset) | FAIL |
| 30 MHz with +7 uA, settling at 23 uA but inside the window 15 ns after the step | FAIL, from the settled check alone |
| 12 and 19 MHz, too slow for the early check | FAIL |
| baseline at 11 uA (+11 uA offset, -4.4 dB) | FAIL, from the baseline check alone |
| reset in the baseline, the first step, the gap, the second step, between the early sample and the verdict, and after a FAIL, then a new start | outputs clear at once, and the new run gives the part's verdict |
| a second start after a PASS and after a FAIL, a start in the first step, a start held high | ignored |

The tightest part is the one at 37 MHz, -0.7 dB and -3 uA, which reads 10.55 uA at the early
sample through the slow comparator. The reset test (`tests/seq_reset_tb.sv`) drops rst_n before
the first clock, in the first step, on a rising clock edge, as a 0.5 ns pulse and after the
verdict, and counts every unknown output from the first reset on. Its rst_n starts high, because a
reset held low from time 0 leaves the outputs unknown in Icarus.

The flow script (`flow/run.sh`) runs the stock OpenROAD flow on the sequencer with a 200 MHz clock,
repairing against the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. It then times
the routed design in OpenSTA with one corner loaded at a time, the flow's extracted parasitics and a
5% derate. start, above_lo and above_hi each enter a two-flop synchroniser, so the SDC bounds their
path to the first flop at 1 ns and checks no hold on it. rst_n and the outputs get 1 ns against the
mean clock arrival.

| Figure | Limit | Value |
|---|---|---|
| RTL bench failures, 27 scenarios | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| worst setup slack, slow and fast (ns) | at least 0 | 0.678 |
| worst hold slack, slow and fast (ns) | at least 0 | 0.094 |
| detailed router violations | 0 | 0 |
| cells | | 104 |
| die (um) | | 107.7 by 107.7 |

These figures come from the whole sign-off run above. The RTL benches take about 3 s and the flow
about 50 s. The planted logic fault makes the settled check read only above_lo, so the 30 MHz part
at +7 uA passes and the bench counts three failures.

## Model

`model/banmira.py` is the behavioural model of the filter, and it runs as the command bench `model`
at every corner, once at the corner's own supply and once at 1.08 V. It fits each block from runs
of its own through the corner's header and netlist. The extracted core sits among its real
neighbours (bias_gen at code 4, in_buf, out_mirror, the DAC and the next stage), and two AC runs
inject a current at node A and at g2. We invert the port impedances into admittances and fit

    i_a = Y1 v_a - Gfb v_b,   i_b = Gc1 v_a + Y2 v_b,   i_cd = Go v_b
    Y1 = g1 + s C1,   Y2 = g2 + s C2,   Gc1, Gfb and Go with their own poles and zeros

so the filter is H = H_in H_core H_out, with in_buf and out_mirror fitted from their own
subcircuits. The fit finds no left half-plane zero in the loop. Each copy has a right half-plane
zero from its gate-drain capacitance (near 750 MHz for Gc1 at typical), and the feedback path has a
pole pair near 410 MHz. The time constants are 7.1 ns at node A and 2.6 ns at node B at typical,
which is what sets Q.

Mismatch is drawn for every MOS instance of the drawn schematics from the kit's Pelgrom figures
(1000 samples, seed 1). A device's current error is (dβ - gm/I dVth)/(1 + (gm + gmb) R), where R is
its rppd, and it enters as a current at the device's drain node. The fitted DC loop turns these
currents into offset, and each device's g follows its own β and current into the gain error and
cutoff. Distortion comes from DC sweeps of the core's ports, fitted as polynomials and run in a
two-state loop with fixed-step RK4. Noise at 1 MHz comes from `.noise` of each block on ideal bias
lines, plus bias_gen's own noise summed through the loop, where most of it cancels. One run takes
about 8 s on one core.

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| model -3 dB frequency (MHz) | 51.25 | 46.49 | 40.16 | 40.11 | 64.47 |
| transistor -3 dB frequency, same run (MHz) | 51.77 | 47.09 | 40.40 | 40.08 | 65.10 |
| cutoff error, row model_cutoff at most 5 (%) | 1.02 | 1.26 | 0.60 | 0.06 | 0.97 |
| yield at 1.08 V, row model_yield at least 99 (%) | 100 | 100 | 100 | 100 | 100 |
| DC gain error, mean and sigma (dB) | -0.081, 0.053 | -0.091, 0.056 | -0.131, 0.049 | -0.236, 0.049 | -0.078, 0.057 |
| offset, mean and sigma (uA) | 0.03, 0.68 | -0.07, 0.70 | -0.16, 0.58 | -0.18, 0.60 | 0.15, 0.77 |
| cutoff sigma (MHz) | 0.43 | 0.41 | 0.31 | 0.30 | 0.56 |
| THD at 1.08 V, model (dBc) | -50.2 | -48.4 | -47.6 | -53.7 | -53.1 |
| THD at 1.08 V, thd bench (dBc) | -47.7 | -44.7 | -45.8 | -48.1 | -49.9 |
| input-referred noise at 1 MHz (pA/√Hz) | 10.9 | 10.4 | 11.0 | 11.1 | 10.8 |

At slow_cold the model's sigmas (0.056 dB and 0.70 uA) sit beside those of the 40-sample
transistor run (0.054 dB and 0.62 uA), and at typical its noise beside the noise bench's 10.8 pA/√Hz.
The model's THD reads 1.8 to 5.6 dB lower than the thd bench. It holds only the core's static curves
in a two-state loop, so in_buf's and out_mirror's own distortion and the copies' excess phase are
left out. The figures come from the whole sign-off run above, THD and yield from the model's runs at 1.08 V. `make spectra` runs the bench at each corner at 1.08 V and draws the
65,536-point spectrum of the 10 MHz tone and the histograms of the 1000 samples.

![Model spectra at 1.08 V](doc/model_spectrum.png)

![Model mismatch histograms at 1.08 V](doc/model_histograms.png)

## Layout

The core is drawn by `layout/core.py` from the kit's PCells, one device at a time. Integrator 1's
diode and copy are interdigitated D C C D by finger between dummies, integrator 2's diode (D),
feedback copy (F) and two output units (O) run O D F O O F D O, and the feedback PMOS pair and its
cascodes are D C C D. The node-B source units sit in one row (1 2 3 4 4 3 2 1) under their cascodes,
and the two MIMs sit side by side. M2 tracks under each row meet M3 trunks in a spine of columns,
and every port is labelled on Metal3 in the top cell. The picture is made by `layout/plot.py` from
the built GDS.

![Drawn core](doc/core_layout.png)

## Plots

The plots are drawn by `doc/plots.py` from runs of the ac, step and testmode benches (`make plots`).

![AC response at the five corners](doc/ac_response.png)

![Step response at the five corners](doc/step_response.png)

![Production test at typical](doc/testmode.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| iref | in | 10 uA into the pin | bench reference |
| trim2, trim1, trim0 | in | static CMOS | code 4 (100) is nominal, I_U = 13 + 3·code uA |
| iin | in | signal current into the pin, ±10 uA peak | sits near 0.25 V |
| iout | out | signal current out of the pin | bench load 0.55 V through 500 ohm and 200 fF |
| clk | in | 200 MHz bench clock | sequencer |
| rst_n, start | in | CMOS | asynchronous reset; a rising start runs the test once |
| test_pass, test_fail | out | CMOS | both low until the result latches, exactly one high after, until reset |

## Files

| Path | Contents |
|---|---|
| ip/ | hand-written SPICE: bias_gen, in_buf, integrator, fb_inverter, core, out_mirror and the top level banmira |
| rtl/ | the test sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group, with a shared fixture; block benches block_*.sp and core_ac.sp; compliance.py, the compliance bench's search |
| layout/ | the core's layout script, its picture script and the rule script for LU.b and wide-line spacing |
| signoff/ | the sign-off configurations (banmira, and core for the drawn core alone), the locked limits and the pending list |
| crossings/ | the crossing corners, run by hand, the headroom deck with the script that writes it, and the output stack deck |
| model/ | the behavioural model and its command bench (banmira.py), ngspice runs and measurements (measure.py), and the spectrum and histogram script (spectra.py) |
| doc/ | datasheet, design review, design notes, crossing runs, the layout picture, and the datasheet plots with the script that makes the transistor ones (plots.py) |
| flow/ | the sequencer's OpenROAD flow configuration, SDC, timing script and the script that reads its figures |
| tests/ | the sequencer's RTL bench and reset test with the script that runs them, and known-answer tests of the project's scripts; tests/cases/ holds a smoke deck for the sequencer and the test inputs; tests/faults/ holds the planted faults |

## Running it

The project needs these tools, all present on this machine's image: `signoff` (the sign-off
command), ngspice 45 with its XSPICE d_cosim and Icarus shim, Icarus Verilog 13, KLayout with its
Python module, Magic and Netgen (which signoff drives for LVS and extraction), OpenROAD, Yosys with
read_slang, the stock OpenROAD flow under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`.
signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh clone, one command draws the core and runs the main job, the response and results of
every bench at the typical corner (the table lands in `build/signoff/banmira.typical/spec/table.md`):

    make typical

and one runs the tests, which run the known-answer tests of the rule script and the model, build the
sequencer and the layout from source and run the whole sign-off of both configurations:

    make test

`make seq-rtl` runs the sequencer's RTL bench and reset test, and `make flow` its OpenROAD flow.
`.ci/run` installs what is missing and calls `make test`. One bench at one corner is
`make bench BENCH=ac CORNER=slow_cold`, `make crossings` repeats the crossing runs, `make spectra`
redraws the model's plots, and `make plots` runs the ac and step benches at the five corners and
testmode at typical into `build/plots` and redraws the transistor plots in `doc/` (none of these
runs in CI). `.ci/run` on a
clean clone with an empty HOME took 659 s of wall time on 8 cores and ended SIGNOFF PASS for
both configurations. Its banmira run caught the three planted faults of that configuration (the
inject steering gates swapped, caught by startup_level; the trim bus reversed at the top level,
caught by model_cutoff; the settled check reading only above_lo, caught by logic_bench), and its core
run the layout fault (a via list without Via3, caught by LVS).
