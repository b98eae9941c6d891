# Banmira

Banmira is a current-mode second-order Butterworth low-pass filter with a 50 MHz cutoff, for a
1.2 V supply (1.08 to 1.32 V, -20 to 85 C) in IHP SG13G2. It band-limits the output current of the
auxiliary transmit DAC of an optical-link chip. Two wide-swing cascode current-mirror lossy
integrators sit in a loop closed by a PMOS current inverter, and currents add and subtract by KCL
at shared nodes. A production self-test injects an on-chip 16 uA current step and judges the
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
diode-connected cascode mirror whose gate node carries a cap_cmim. A current i into the diode
gives a copy i/(1 + sτ) with τ = C/gm. With equal τ and a loop gain of 1, Q = 1/√2 and
ω0 = √2/τ. I_U is 25 uA at trim code 4, and an rppd in series with MIM 1 takes back the loop
phase of the copies' channel charge and the feedback mirror's pole.

## Results

Every figure below comes from the schematic (sg13_lv transistors, the kit's passives, estimated
wire loads, no layout yet), with the trim at code 4. They were simulated bench by bench with
`signoff sim signoff/banmira.toml BENCH --corner CORNER` on 2026-12-25, and the whole sign-off run
of `.ci/run` on a clean clone the same day gave the same values for every row. The corners are
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs), slow_hot (ss, 1.08 V,
85 C, passives wcs) and fast_cold (ff, 1.32 V, -20 C, passives bcs).

| Row | Limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 37 to 68 | 50.3 | 54.2 | 39.3 | 62.5 |
| deviation from the 50 MHz Butterworth, 1 to 100 MHz (dB) | at most 1.5, typical | 0.42 | | | |
| deviation from a Butterworth at the measured cutoff (dB) | at most 1.0 | 0.43 | 0.52 | 0.33 | 0.55 |
| input impedance at 1 MHz (kohm) | at most 3 | 0.72 | 0.64 | 0.90 | 0.60 |
| THD, 10 MHz, 10 uA peak, 1.08 V (dBc) | at most -40 | -52.3 | -53.4 | -49.0 | -54.2 |
| power, idle (mW) | at most 1.1, typical | 0.53 | 0.44 | 0.44 | 0.64 |
| step overshoot (%) | at most 10 | 6.7 | 5.9 | 5.9 | 7.5 |
| start-up, supply at 90% to within 1 uA (ns) | at most 1000 | 291 | 248 | 346 | 204 |
| iout after start-up with +10 uA in (uA) | 8.91 to 11.22 | 9.93 | 9.52 | 9.40 | 10.43 |
| test mode (PASS idle, FAIL at +8 uA and at -8 uA) | 1 | 1 | 1 | 1 | 1 |
| input-referred noise at 1 MHz, from .noise (pA/√Hz) | at most 10 (stretch) | 10.0 | 9.5 | 10.0 | 9.9 |

The mismatch run has 40 fixed-seed samples at slow_cold, each with ±10 uA input steps and then
the test sequence in co-simulation.

| Row | Limit | mean - 3σ | mean + 3σ |
|---|---|---|---|
| DC current gain error (dB) | ±0.7 | -0.254 | +0.036 |
| output offset current (uA) | ±3 | -2.01 | +1.38 |
| test PASS in every sample that meets gain and offset | 1 | all 40 samples read 1 | |

The model rows, the sequencer's RTL bench, reset test and flow, the drawn core and the planted
faults are not built yet. They are listed, with every other open item, in `signoff/pending`, which
the sign-off run prints.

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
| benches/ | ngspice testbenches, one a figure group, with a shared fixture; block benches block_*.sp |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/cases/ | a smoke deck for the sequencer in d_cosim |

## Running it

The project needs these tools, all present on this machine's image: `signoff` (the sign-off
command), ngspice 45 with its XSPICE d_cosim and Icarus shim, Icarus Verilog 13 and the IHP SG13G2
kit under `$PDK_ROOT`. signoff is the project's sign-off, and only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh clone, one command runs the main job, the response and results of every bench at the
typical corner (the table lands in `build/signoff/banmira.typical/spec/table.md`):

    make typical

and one runs the tests, which build the sequencer from source and run the whole sign-off:

    make test

`.ci/run` installs what is missing and calls `make test`. One bench at one corner is
`make bench BENCH=ac CORNER=slow_cold`. The last whole sign-off run, `.ci/run` on a clean clone, took
514 s of wall time on 8 cores and ended SIGNOFF OPEN.
