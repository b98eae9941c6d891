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
signoff/banmira.toml` of 2026-12-25 on this tree (its table is `build/signoff/banmira/spec/table.md`),
and `.ci/run` on a clean clone the same day gave the same values.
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

The compliance and trim benches run at every corner and carry no rows. The output keeps its DC
gain within 0.1 dB of its 0.55 V value from 0.36 to 0.94 V at typical and from 0.41 to 0.79 V at
slow_hot and fast_hot, against the plan's 0.35 V to vdd - 0.35 V. Trim code 0 lowers the cutoff by
16.8 to 18.2% and code 7 raises it by 0.7 to 7.4%. The design notes give both per corner.

The model rows, the sequencer's RTL bench, reset test and flow, the circuit and logic faults and
the datasheet are not built yet. They are listed with every figure not yet met, and the reason for
each, in `signoff/pending`, which the sign-off run prints. The block benches were also run at the
crossings of the specified ranges (`doc/crossings.md`).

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
| doc/ | design review, design notes, crossing runs, the layout picture and the datasheet plots with their script |
| tests/ | known-answer tests of the rule script and of the compliance search; tests/cases/ holds a smoke deck for the sequencer and the search's test sweeps; tests/faults/ holds the planted layout fault |

## Running it

The project needs these tools, all present on this machine's image: `signoff` (the sign-off
command), ngspice 45 with its XSPICE d_cosim and Icarus shim, Icarus Verilog 13, KLayout with its
Python module, Magic and Netgen (which signoff drives for LVS and extraction), and the IHP SG13G2 kit
under `$PDK_ROOT`. signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh clone, one command draws the core and runs the main job, the response and results of
every bench at the typical corner (the table lands in `build/signoff/banmira.typical/spec/table.md`):

    make typical

and one runs the tests, which run the rule script's known-answer tests, build the sequencer and the
layout from source and run the whole sign-off of both configurations:

    make test

`.ci/run` installs what is missing and calls `make test`. One bench at one corner is
`make bench BENCH=ac CORNER=slow_cold`, and `make crossings` repeats the crossing runs. `make plots`
runs the ac and step benches at the five corners and testmode at typical into `build/plots`, and
redraws the plots in `doc/`. `.ci/run` on a
clean clone with an empty HOME took 567 s of wall time on 8 cores, gave the same figures for every
row as the run quoted above, and ended SIGNOFF OPEN for banmira and SIGNOFF PASS for core.
