# Banmira

Banmira is a current-mode second-order Butterworth low-pass filter with a 50 MHz cutoff, for a
1.2 V supply (1.08 to 1.32 V, -20 to 85 C) in IHP SG13G2. It band-limits the output current of the
auxiliary transmit DAC of an optical-link chip. Two wide-swing cascode current-mirror lossy
integrators sit in a loop closed by a cascoded PMOS current inverter, and currents add and subtract
by KCL at shared nodes. A production self-test injects an on-chip 16 uA current step and judges the
output current with a window current comparator (10 and 22 uA), so the tester needs no precision
current meter. A small SystemVerilog sequencer runs the test, and it can also set the 3-bit cutoff
trim by a search on the filter's own step response, which it decides on test currents that a
switched-current memory (the freeze) holds at a clock edge.

```
 iref ─► bias_gen ─► vbn vbp vbpc vbnc (I_U = 25 uA)        istep istep2 ilo ihi, level DAC on ilevel
           ▲ trim[2:0] ─► cap_on[2:0] (MIM segments on A and B)
 iin ─► in_buf ──► (A) ─► integrator 1 ─► (B) ─► integrator 2 ─► g2 ─► out_mirror ─┬─► iout   (normal)
         ▲ inject     ▲                               │ x1 copy                    ├─► window  (test_en) ─► above_lo, above_hi
         │            └──────── fb_inverter ◄─────────┘                            └─► freeze  (freeze_en, hold) ─► above_level
         └──────────────── sequencer (SystemVerilog) ◄── clk, rst_n, start, search, check, comparator outputs
                              └─► trim[2:0] (pins, or the code that the search finds), level[7:0], inject2
```

A current into `iin` gives a current out of `iout` (0 dB). Node A joins the input buffer's
output, the fed-back current and integrator 1's diode. Node B joins integrator 1's copy, a PMOS
source of 2 I_U and integrator 2's diode, so KCL inverts the signal there. Each integrator is a
diode-connected cascode mirror whose gate node carries a cap_cmim, and every mirror device has an
rppd of about 4 kohm in its source. A current i into the diode gives a copy i/(1 + sτ) with
τ = C/gm_eff, where gm_eff = gm/(1 + gm R). With equal τ and a loop gain of 1, Q = 1/√2 and
ω0 = √2/τ. We make node A's capacitor larger than node B's, because unequal time constants lower Q
and so take back the excess phase of the mirrors without a lead in the signal path. I_U is 25 uA at
every trim code. The trim switches capacitance instead: each integrating node carries three binary
cap_cmim segments beside its main MIM, each switched to vss by an NMOS, in one ratio on both nodes so
that the trim moves ω0 and leaves Q. A higher code connects less capacitance, and each code moves the
cutoff by 5 to 8.4%. Integrator 2's x2 output copy sits in the drawn core, in one common-centroid array with
the diode and the feedback copy, and out_mirror steers its current to `iout`, in test mode into
the window comparator, or during a search into the freeze.

## Results

The core (both integrators, the feedback inverter, the node-B source and the x2 output copy) is
simulated from its drawn layout, extracted with wiring capacitance. bias_gen, in_buf, out_mirror and
the freeze are schematics with estimated wire loads, which is why signoff reports each row "on the
schematic". The trim is at code 4. Every figure comes from the whole sign-off run `signoff run
signoff/banmira.toml` made by `.ci/run` on a clean clone of this tree on 2026-12-26 (its table is
`build/signoff/banmira/spec/table.md`). That run ends SIGNOFF OPEN: every row of the specification passes, and the rows of the project's own that fail stand on
the pending list (the comparator's ramp delay, the freeze's instant and one corner of its decisions,
and the search's window check at fast_hot and fast_cold). The datasheet (`doc/datasheet.md`) gives
the same figures with minimum, typical and maximum, and the ports, compliance, trim and self-test in
full. The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss,
1.08 V, 85 C), fast_hot (ff, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -20 C). The passives are
typical at typical, wcs at slow_cold, slow_hot and fast_hot, and bcs at fast_cold. The margin is the
distance from the worst corner's figure to the limit, and for a row with two limits also its share
of the window.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold | Margin |
|---|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 37 to 68 | 51.9 | 47.3 | 40.5 | 40.2 | 65.2 | 2.8 MHz, 9.2% (fast_cold); 3.2 MHz, 10.5% at fast_hot |
| deviation from the 50 MHz Butterworth, 1 to 100 MHz (dB) | at most 1.5, typical | 0.50 | | | | | 1.00 dB |
| deviation from a Butterworth at the measured cutoff (dB) | at most 1.0 | 0.07 | 0.37 | 0.39 | 0.19 | 0.33 | 0.61 dB (slow_hot) |
| input impedance at 1 MHz (kohm) | at most 3 | 0.80 | 0.71 | 0.99 | 0.99 | 0.66 | 2.01 kohm (slow_hot) |
| THD, 10 MHz, 10 uA peak, 1.08 V (dBc) | at most -40 | -47.9 | -44.8 | -45.9 | -48.1 | -50.1 | 4.8 dB (slow_cold) |
| power, idle (mW) | at most 1.1, typical | 0.75 | | | | | 0.35 mW |
| step overshoot (%) | at most 10 | 5.2 | 4.0 | 4.3 | 4.3 | 5.9 | 4.1 points (fast_cold) |
| start-up, supply at 90% to within 1 uA (ns) | at most 1000 | 252 | 268 | 296 | 261 | 220 | 704 ns (slow_hot) |
| test mode (PASS idle, FAIL at +8 uA and at -8 uA) | 1 | 1 | 1 | 1 | 1 | 1 | |
| model cutoff against the transistor filter (%) | at most 5 | 0.84 | 0.96 | 0.23 | 0.37 | 0.87 | 4.0 points (slow_cold) |
| model yield, 1000 samples at 1.08 V (%) | at least 99 (stretch) | 100 | 100 | 100 | 100 | 100 | 1 point |
| input-referred noise at 1 MHz, from .noise (pA/√Hz) | at most 10 (stretch) | 10.8 | | | | | missed by 0.8 |

Rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | fast_cold | Margin |
|---|---|---|---|---|---|---|---|
| DC gain at fast_hot (dB) | -0.3 to 0.3 | | | | -0.24 | | 0.06 dB, 10% |
| gain at eight times the cutoff (dB) | at most -33 | -36.0 | -34.9 | -34.9 | -34.8 | -37.1 | 1.8 dB (fast_hot) |
| iout after start-up with +10 uA in (uA) | 8.91 to 11.22 | 9.90 | 9.77 | 9.64 | 9.43 | 10.02 | 0.52 uA, 23% (fast_hot) |
| early-check margin of the test (ns) | at least 2 | 7.3 | 6.3 | 4.6 | 5.2 | 8.8 | 2.6 ns (slow_hot) |
| comparator follower loop ring after a 16 uA step (%) | at most 10 | 0.6 | 0.1 | 0.1 | 2.0 | 4.7 | 5.3 points (fast_cold) |
| comparator shunt loop ring after a 1 uA step (%) | at most 10 | 1.1 | 2.1 | 1.0 | 1.6 | 1.6 | 7.9 points (slow_cold) |
| comparator delay on a 2 uA/ns ramp (ns) | at most 1.5 | 1.35 | 1.85 | 2.01 | 1.54 | 1.12 | missed by 0.51 ns (slow_hot), out of reach, pending |
| lowest load voltage of the output band (V) | at most 0.42 | 0.364 | 0.357 | 0.409 | 0.407 | 0.328 | 11 mV (slow_hot) |
| highest load voltage of the output band (V) | at least 0.78 | 0.935 | 0.843 | 0.789 | 0.789 | 1.071 | 9 mV (fast_hot) |
| input node level (V) | 0.2 to 0.32 | 0.257 | 0.217 | 0.304 | 0.304 | 0.222 | 16 mV, 13% (fast_hot) |
| cutoff at trim code 0 against code 4 (%) | at most -20 | -21.4 | -22.0 | -21.6 | -21.0 | -20.9 | 0.9 points (fast_cold) |
| cutoff at trim code 7 against code 4 (%) | at least +20 | +24.2 | +25.4 | +24.7 | +23.5 | +23.2 | 3.2 points (fast_cold) |
| smallest step from one trim code to the next (%) | at least 3 | 5.2 | 5.3 | 5.2 | 5.1 | 5.1 | 2.1 points (fast_cold) |
| largest step from one trim code to the next (%) | at most 9 | 8.0 | 8.4 | 8.2 | 7.8 | 7.7 | 0.6 points (slow_cold) |
| level DAC, largest step error over codes 0 to 255 (LSB) | at most 0.5 | 0.046 | 0.041 | 0.054 | 0.057 | 0.043 | 0.44 LSB (fast_hot) |
| window's fixed low reference (uA) | 9.8 to 10.2, typical | 10.00 | | | | | 0.20 uA |
| cutoff at the code that the search finds (MHz) | 45 to 55 | 48.2 | 50.5 | 50.6 | 49.7 | 51.5 | 3.2 MHz, 32% (typical) |
| in range after the search's window check | at least 1 | 1 | 1 | 1 | 0 | 0 | missed at fast_hot and fast_cold, pending |
| search and test, from search to the verdict (ns) | at most 2000 | 1153 | 1153 | 1153 | 988 | 988 | 847 ns |
| freeze, noise of one frozen reading (uA rms) | at most 0.065 | 0.057 | 0.054 | 0.052 | 0.051 | 0.062 | 0.003 uA (fast_cold) |
| freeze, droop over 200 ns of hold (uA) | at most 0.06 | 0.0015 | 0.0005 | 0.0007 | 0.0042 | 0.0197 | 0.040 uA (fast_cold) |
| freeze, slowest decision at a quarter code (ns) | at most 19.5 | 8.2 | 15.9 | 15.4 | 9.5 | 8.1 | 3.6 ns (slow_cold) |
| freeze, wrong reads four cycles after a level | 0 | 0 | 0 | 3 | 0 | 0 | missed at slow_hot, pending |
| freeze, instant from the hold flop's clock edge (ns) | -0.707 to -0.507 | -0.607 | -0.658 | -0.787 | -0.868 | -0.457 | missed at slow_hot, fast_hot and fast_cold, pending |

The window reads low at 9 uA, high at 11 uA, below the high threshold at 21 uA and above it at
23 uA at every corner (block_window), and the test rejects an input held at +8 uA and at -8 uA at
every corner (testmode). A row on the sign of the code-7 step (at least 0%) stays beside the +20%
row and reads the same figures.

The mismatch run has 40 fixed-seed samples at slow_cold, each with ±10 uA input steps and then
the test sequence in co-simulation, on the extracted core. The search runs on ten of them.

| Row | Limit | mean - 3σ | mean + 3σ | Margin |
|---|---|---|---|---|
| DC current gain error (dB) | ±0.7 | -0.287 | +0.054 | 0.41 dB, 30% |
| output offset current (uA) | ±3 | -1.87 | +1.79 | 1.13 uA, 19% |
| test PASS in every sample that meets gain and offset | 1 | all 40 samples read 1 | | |
| cutoff at the code that the search finds, every one of ten samples (MHz) | 45 to 55 | 49.9 to 54.9 | | 0.14 MHz (sample 8) |

The core alone has a configuration of its own, `signoff/core.toml` (kind analog), which passed in
full (SIGNOFF PASS) in the same CI run: zero DRC errors in the kit's deck, an LVS match, extraction
with 476 fF of wiring, and its own AC bench (`benches/core_ac.sp`, bench biases, the trim at code 4
and the next stage's cascode as load) at typical, slow_cold and fast_cold. The project's own rule
script (`layout/rules.py`) reports no LU.b and no wide-line spacing violation on the drawn core.

| Core figure | Limit | typical | slow_cold | fast_cold |
|---|---|---|---|---|
| -3 dB frequency, node A to copy_drain (MHz) | 40 to 70 | 51.3 | 46.8 | 63.4 |
| DC current ratio, node A to copy_drain | 0.97 to 1.03 | 1.001 | 1.001 | 1.001 |
| area (um²) | | 9712 | | |

The search bench (`benches/search.py`) runs the sequencer's cutoff search on the whole filter in
co-simulation at every corner, from code 3 on the trim pins, and then the AC response at the code
found. It ends at code 3 at typical, 5 at slow_cold, 7 at slow_hot and fast_hot and 0 at fast_cold,
inside 45 to 55 MHz at every corner. The window check reads the parts at fast_hot and fast_cold out
of range, and a check at slow_hot with the pins at code 6 reads that part too slow, because the
freeze's instant less the step's launch moves by -0.33 and +0.26 ns at fast_hot and fast_cold and
the fractions with it, so the 45 MHz level marks about 50.7 MHz at fast_hot. On the 40 mismatch
samples at slow_cold (outside CI) every part reads in range and passes, and the searched cutoff lies
between 49.9 and 55.1 MHz with no link to the part's offset. The datasheet and the design notes give
the search in full, with its budget, the window check at every code and the three tries.

The compliance and trim benches run at every corner. The output keeps its DC gain within 0.1 dB of
its 0.55 V value from 0.36 to 0.94 V at typical and from 0.41 to 0.79 V at slow_hot and fast_hot,
and project rows hold that band at 0.42 V and 0.78 V. The input node sits at 0.22 to 0.30 V. The
capacitor trim spans -20.9 to -22.0% at code 0 and +23.2 to +25.4% at code 7, in steps of 5.1 to
8.4%, monotonic at every corner, so fast_hot (40.2 MHz at code 4) reaches 49.7 MHz and fast_cold
(65.2 MHz) 51.5 MHz. The datasheet gives the cutoff at every code and corner.

Every row of the specification is met. The figures of the plan that are not, each with its reason,
stand in `signoff/pending`, which the sign-off run prints: the comparator's delay on a ramp and its
speed, the freeze's instant and its decisions at slow_hot, the search's window check at fast_hot and
fast_cold, the level DAC's settling at the comparison node, the output compliance's low end, the
integrator cascodes' headroom at fast_hot, the high screen's margin at fast_hot, in_buf's gain, the
feedback pole, bias_gen's power, test_en's kick on the output branch, the noise stretch row and the
fourth-order version. The block benches were run at the crossings of the specified ranges before
this change (`doc/crossings.md`). The freeze's bench, the changed bias_gen and in_buf and the whole
filter with the freeze were not run at the crossings yet (`make crossings` lists them), and the
pending list says so.

## Sequencer

The sequencer (`rtl/banmira_seq.sv`) runs the production test on a rising start. On a rising
search it first sets the trim by a cutoff search on held levels, checks the code found against the
window's limits and then runs the test at that code. A rising check runs the window check and the
test at the pins' code, so a tester can verify a code that it stored, except where the window check
misjudges good parts (datasheet, cutoff search and check). Its ports beside clk, rst_n, start,
above_lo, above_hi, inject, test_en, test_pass and test_fail are these.

| Port | Direction | Function |
|---|---|---|
| search | in | a rising edge, synchronised like start, runs the search, the window check and the test, once after reset |
| check | in | a rising edge runs the level measurements, the window check and the test at the pins' code |
| trim_pins[2:0] | in | the trim pins, passed to trim until a search runs |
| above_level | in | the freeze's comparator: high where the held test current plus the pedestal exceeds the level DAC |
| inject2 | out | the second 16 uA step, on top of the settled first one, for the high comparator's check |
| freeze_en | out | steers the output branch into the freeze during a search or a check |
| hold | out | high while the freeze holds the test current, from a flop of the same kind and load as inject's |
| level[7:0] | out | the level DAC's code, 0.125 uA a code: 2D for a measurement of code D, 2L + 1 for a trial at level L, 0 otherwise |
| trim[2:0] | out | the filter's trim code, also on three pins for the tester: the pins' code until a search runs, then the code found, held until reset |
| search_done | out | high from the end of the window check until reset |
| in_range | out | the window check's result, valid while search_done is high |

| Parameter | Default | Meaning |
|---|---|---|
| EARLY_CHECK_CYCLES | 3 | edges from E1 to the early sample (4 for the fourth order) |
| EARLY_READS_HIGH | 1 | the early check reads inside the window (0: above_lo only) |
| HIGH_CHECK_CYCLES | 4 | cycles of the second step before the high check |
| ENTRY_CYCLES | 12 | cycles from freeze_en to the first hold, for the ring of the steering switches |
| STEP_SETTLE_CYCLES | 8 | cycles of inject before the settled step is frozen |
| TRIAL_SETTLE_CYCLES | 8 | cycles from a trial's setup to its step edge E |
| SAMPLE_CYCLES | 2 | S - E in cycles (10 ns), where the transistor filter's step is at 0.91 for 51.7 MHz |
| COMPARE_CYCLES | 4 | cycles from a level's launch, or from S, to the synchroniser's first sample of above_level |
| R_SEARCH | 233 | the search level's fraction of the step, in 1/256 (0.910, 51.7 MHz on the typical transistor filter) |
| R_FAST | 241 | the same for the 55 MHz limit (0.941) |
| R_SLOW | 213 | the same for the 45 MHz limit (0.832) |

The fractions come from the fractions deck (`crossings/fractions.sp`, `signoff sim crossings/search_runs.toml fractions trim --corner typical`, extracted core), which freezes the
whole filter's step at S - E = 10 ns at every trim code at typical the way the sequencer does, and
from the trim bench's cutoffs in the same run. Each fraction is interpolated in the logarithm of
the cutoff between the two codes around its target and rounded to 1/256. They are set once, at
typical, and used at every corner and sample.

### Search and check
A search raises freeze_en, which steers the output branch into the freeze. After ENTRY_CYCLES it
raises hold and measures the baseline i0 by successive approximation on the level DAC, seven bits
MSB first in codes of 0.25 uA, keeping a bit where above_level reads high. Then inject rises, and
STEP_SETTLE_CYCLES later the settled step i1 is frozen and measured the same way. A reading of 0 or
127, or an i1 not above i0, fails the part at once (search_done high, in_range low, test_fail).
Otherwise the sequencer computes the three levels L = round(i0 + R (i1 - i0) / 256), one bit of R a
cycle.

The search then runs three trials on the trim code, MSB first from 100. A trial sets its code and
the search level (DAC code 2L + 1) at its first edge, raises inject at E after TRIAL_SETTLE_CYCLES
and hold at S = E + SAMPLE_CYCLES, and reads above_level COMPARE_CYCLES after S. A trial that reads
high is fast and clears its bit, because a higher code connects less capacitance. The window check
at the code found runs one trial at the 55 MHz level (high reads too fast) and one at the 45 MHz
level (low reads too slow). search_done then rises with in_range, and in range the test runs at
that code, while out of range test_fail latches at once. A check runs the same steps without the
three search trials, at the pins' code.

| Step, edges from the one that raises freeze_en (A) | Search | Check |
|---|---|---|
| first hold | A + 12 | A + 12 |
| baseline, seven bits of six edges | A + 18 to A + 54, where inject rises | the same |
| settled step frozen, seven bits | A + 62 to A + 104 | the same |
| range check, level arithmetic | A + 105 to A + 114 | the same |
| trials, 16 edges each | search at A + 115, 131, 147; fast limit A + 163; slow limit A + 179 | fast limit A + 115; slow limit A + 131 |
| search_done and in_range, or test_fail out of range | A + 195 | A + 147 |
| test verdict, in range | A + 228 | A + 180 |

A second search, a start or a check during a search or a check, and all of them after a verdict,
are ignored until reset. Reset clears every output, returns trim to the pins and level to 0.

### Test
The test raises test_en (the output branch into the window comparator) and counts from that edge.
The window must read low at edge 8, where inject rises (E0), and inside at E0 + 8, where inject2
rises. At E0 + 8 + HIGH_CHECK_CYCLES both comparators must read high (about 32 uA), so a
comparator output stuck at either level fails the test. Both steps fall there. After a gap of 8
cycles the second step rises at E1, and the window must read inside at E1 + EARLY_CHECK_CYCLES
(15 ns after the step). test_pass or test_fail latches two edges later and holds until reset.

### Testbenches and flow
The self-checking testbench (`tests/seq_tb.sv`, Icarus) gives the test current as the closed-form
step response of a second-order Butterworth low-pass with the part's cutoff, DC gain and offset.
The cutoff follows the trim as the transistor filter does at typical (40.73 to 64.34 MHz from code
0 to 7, times the part's own factor). inject and inject2 launch 16 uA each 0.22 ns after their
clock edge. The freeze holds the current at hold's launch plus 0.05 ns, less the lag by which the
transistor filter trails an ideal one, which the bench derives from R_SEARCH so that an ideal part
at 51.7 MHz reads the search fraction (1.727 ns with the fractions above). It adds a pedestal of
4.06 uA and compares with the level. The window comparators run with a delay of 1, 2 and 3 ns, and
every verdict, code and in_range must be the same at each. A reference model written in the bench
predicts every output, and each part carries the verdict that it must get.

| Parts and cases | Expected |
|---|---|
| 37, 50 and 68 MHz, nominal, at -0.7 dB and -3 uA, and at +0.7 dB and +3 uA | PASS |
| settling at 8 uA, 8.8 uA, 24 uA; 30 MHz at +7 uA; 12 and 19 MHz; a baseline of 11 uA; above_hi stuck low | FAIL |
| cutoffs that straddle the search level at each pair of adjacent codes | the lower code, PASS |
| offsets of -3, +3 and +6 uA with gains of -0.7, 0 and +0.7 dB, at codes 3 and 4 | code 3, PASS |
| -6 uA (below the measuring range), +14 uA (above it), no step | out of range, FAIL |
| steps of 59 to 68 codes, so that each level rounds both ways | code 3, PASS |
| 44 and 46 MHz at code 7, 54 and 56 MHz at code 0, 40 MHz at code 7, 62 MHz at code 0 | in range where the part lies inside the levels' marks, else FAIL |
| the check input at 44, 46, 54 and 56 MHz and at -3 uA | in range inside the marks |
| reset in the baseline, the step measurement, a trial, the window check and the test; a search started twice; a start or a check during a search | outputs clear at once, then a new run gives the part's verdict; the second request is ignored |

With the fractions above, an ideal part reads the search level at 51.70 MHz, the fast limit at
55.00 MHz and the slow limit at 45.21 MHz in the bench. The reset test (`tests/seq_reset_tb.sv`)
drops rst_n in every phase and counts every unknown output bit, level's eight among them, from
0.1 ns after the first reset on; every reset must return level to 0 and trim to the pins.

The co-simulation subcircuit (`benches/seq_cosim.inc`) launches its outputs 0.195 ns after the clock
with 50 ps edges, so inject and hold cross mid-supply 0.22 ns after the clock edge, the typical
clock-to-Q of sg13g2_dfrbpq_1 at 0.1 ns clock slew and 10 fF. The benches that do not search tie
search and check low, load every output with 5 fF and drive the filter's level pins from the
fixture at code 0, which is the sequencer's level outside a search.

The flow script (`flow/run.sh`) runs the stock OpenROAD flow on the sequencer with a 200 MHz clock,
repairing against the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and then times
the routed design in OpenSTA with one corner loaded at a time, the flow's extracted parasitics and a
5% derate. start, search, check, above_lo, above_hi and above_level each enter a two-flop
synchroniser, so the SDC bounds their path to the first flop at 1 ns and checks no hold on it. The
trim pins are static, so their path to the trim outputs is not timed. inject, inject2 and hold each
come from a flop that drives only its port buffer, and the SDC checks no hold time on them, because
nothing downstream captures them. In the routed design inject reaches its pin 26 ps after hold at
the slow corner and 13 ps after it at the fast one.

| Figure | Limit | Value |
|---|---|---|
| RTL bench failures, 220 scenarios | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| worst setup slack, slow and fast (ns) | at least 0 | 0.672 |
| worst hold slack, slow and fast (ns) | at least 0 | 0.052 |
| detailed router violations | 0 | 0 |
| cells | | 1123 |
| die (um) | | 255.0 by 255.0 |

These figures come from the whole sign-off run above (seq_rtl and flow benches). The planted logic
faults take the search's trials LSB first (the bench counts 264 failures) and make the settled
check read only above_lo (9 failures, the 30 MHz part at +7 uA passes).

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
| model -3 dB frequency (MHz) | 51.47 | 46.82 | 40.43 | 40.38 | 64.58 |
| transistor -3 dB frequency, same run (MHz) | 51.91 | 47.27 | 40.53 | 40.23 | 65.15 |
| cutoff error, row model_cutoff at most 5 (%) | 0.84 | 0.96 | 0.23 | 0.37 | 0.87 |
| yield at 1.08 V, row model_yield at least 99 (%) | 100 | 100 | 100 | 100 | 100 |
| DC gain error, mean and sigma (dB) | -0.084, 0.051 | -0.090, 0.053 | -0.130, 0.047 | -0.237, 0.047 | -0.071, 0.055 |
| offset, mean and sigma (uA) | -0.09, 0.67 | -0.11, 0.70 | -0.19, 0.58 | -0.21, 0.60 | -0.02, 0.76 |
| cutoff sigma (MHz) | 0.41 | 0.40 | 0.30 | 0.29 | 0.54 |
| THD at 1.08 V, model (dBc) | -50.2 | -48.5 | -47.7 | -53.7 | -53.2 |
| THD at 1.08 V, thd bench (dBc) | -47.9 | -44.8 | -45.9 | -48.1 | -50.1 |
| input-referred noise at 1 MHz (pA/√Hz) | 10.9 | 10.4 | 11.0 | 11.2 | 10.8 |

At slow_cold the model's sigmas (0.053 dB and 0.70 uA) sit beside those of the 40-sample
transistor run (0.057 dB and 0.61 uA), and at typical its noise beside the noise bench's 10.8 pA/√Hz.
The model's THD reads 1.8 to 5.5 dB lower than the thd bench. It holds only the core's static curves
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
and the two MIMs sit side by side. The trim segments sit in two rows under the main MIMs, node B's
row first, each segment over its NMOS switch and each row over a substrate tap and a Metal2 channel
for the selects. M2 tracks under each row meet M3 trunks in a spine of columns,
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
| trim2, trim1, trim0 | in | static CMOS | code 4 (100) is nominal; segment k of both nodes is connected while bit k is low; through the sequencer until a search runs |
| iin | in | signal current into the pin, ±10 uA peak | sits near 0.25 V |
| iout | out | signal current out of the pin | bench load 0.55 V through 500 ohm and 200 fF |
| clk | in | 200 MHz bench clock | sequencer |
| rst_n, start | in | CMOS | asynchronous reset; a rising start runs the test once |
| search | in | CMOS | a rising search sets the trim by the cutoff search, checks it and runs the test |
| check | in | CMOS | a rising check judges the pins' code against the window and runs the test |
| trim[2:0] | out | CMOS | the trim code that drives the filter: the pins' code, or the code found, held until reset |
| search_done, in_range | out | CMOS | the search has ended, and the code found passed its window check |
| test_pass, test_fail | out | CMOS | both low until the result latches, exactly one high after, until reset |

Between the sequencer and the filter, inject, inject2, test_en, freeze_en, hold, trim[2:0] and the
level DAC's code level7 to level0 (0.125 uA a code) go one way, and above_lo, above_hi and
above_level the other.

## Files

| Path | Contents |
|---|---|
| ip/ | hand-written SPICE: bias_gen, in_buf, integrator, fb_inverter, core, out_mirror, freeze and the top level banmira |
| rtl/ | the test sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group, with a shared fixture and, for the co-simulation benches, a shared block of the sequencer with its search unused; block benches block_*.sp and core_ac.sp; compliance.py, the compliance bench's search; freeze.py, the freeze bench's decision reader; search.py, the command bench that runs the cutoff search or the check on the whole filter |
| layout/ | the core's layout script, its picture script and the rule script for LU.b and wide-line spacing |
| signoff/ | the sign-off configurations (banmira, and core for the drawn core alone), the locked limits and the pending list |
| crossings/ | the crossing corners, run by hand, the headroom deck with the script that writes it, the output stack and mode-shift decks; the search runs (search_runs.toml): the launch, fractions and level DAC settling decks and the check at every code |
| model/ | the behavioural model and its command bench (banmira.py), ngspice runs and measurements (measure.py), and the spectrum and histogram script (spectra.py) |
| doc/ | datasheet, design review, design notes, crossing runs, the records of out-of-reach attempts (records/), the layout picture, and the datasheet plots with the script that makes the transistor ones (plots.py) |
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
`make bench BENCH=ac CORNER=slow_cold`, `make crossings` repeats the crossing runs, `make search-runs`
repeats the search's launch, fractions, level settling, the check at every code and the search on
40 mismatch samples, `make spectra`
redraws the model's plots, and `make plots` runs the ac and step benches at the five corners and
testmode at typical into `build/plots` and redraws the transistor plots in `doc/` (none of these
runs in CI).

`.ci/run` on a clean clone of commit 083aad0 with an empty HOME took 1561 s of wall time and 147.6
CPU-minutes (user and system time of the whole script, from /usr/bin/time) on 8 cores, which is
close to the 150 CPU-minute budget, so a 2-core machine needs about 75 minutes. It ended SIGNOFF OPEN
for banmira, with only pending rows failing (the comparator's ramp delay, the freeze's instant and
its decisions at slow_hot, and the search's window check at fast_hot and fast_cold), and SIGNOFF
PASS for the core. Its banmira run caught the six planted faults of that configuration (the inject
steering gates swapped, caught by startup_level; the trim bus reversed at the top level, caught by
model_cutoff; the settled check reading only above_lo, and the search's trials taken LSB first, both
caught by logic_bench; integrator 1's MIM drawn with twice its side, caught by search_cutoff;
above_hi's output inverter pulling only low, caught by test_mode), and its core run the layout fault
(a via list without Via3, caught by LVS). The 40-sample mismatch run (about 45 s of CPU time a
sample), the freeze's block bench (about 6 CPU-minutes a corner), the search bench (about 85 s a
run, on five corners, ten samples and its fault) and bias_gen's block bench take most of the time.
