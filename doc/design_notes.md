# Banmira design notes

These notes keep what went wrong on the way to the first transistor cut, why, and what was changed.
Every figure here comes from the schematic (estimated wire loads, no layout), simulated with
`signoff sim signoff/banmira.toml BENCH --corner CORNER` unless a line says otherwise.

## Design failures

### Plain copy into a node below its diode
The first integrator had a plain diode and a plain x1 copy. With the copy's drain 0.13 V below the
diode's (0.30 V against 0.43 V), the x2 output copy delivered 48.4 uA instead of 50 uA, a loss of
3%. The 3.2 um devices sit near the edge of saturation at 0.3 V, where PSP gives them a high output
conductance. The fix was to make both integrators wide-swing cascode mirrors: the diode leg has a
cascode at vbnc too, so the diode and every copy see the same Vds (about 0.28 V at typical). The
DC gain of the core with ideal biases then came to within 0.05 dB of 0 dB.

### Excess loop phase
With ideal biases the loop's phase at 45 MHz was 26 degrees beyond that of two ideal lossy
integrators. About 16 degrees came from the feedback mirror's gate node (a pole near 150 MHz with
the rppd degeneration) and the rest from the channel charge of the 3.2 um copies (PSP's
quasi-static drain charge partition). Q rose, the response peaked by 0.3 dB near 20 MHz, and the
shape error reached 1.5 dB at twice the cutoff against the 1.0 dB row. Shorter integrator devices
helped (0.19 dB of peaking at L = 2 um), but they would have cost offset. The fix is an rppd of
about 3.4 kohm in series with MIM 1, which adds a zero near 120 MHz. The shape error fell to
0.43 dB at typical and at most 0.55 dB over the corners.

### Gate capacitance
The plan wanted gates to form most of each integrating capacitor. The kit's gate capacitance is
only about 5 fF/um² at these sizes (an sg13_lv_nmos of 6/2 um as a diode at 25 uA has 60 fF), so
a gate-heavy 1 pF would need about 200 um² of gate on each node and more than the offset row needs.
Gates now give about a third of node A's C and half of node B's, and the MIMs the rest (16 um and
11 um square).

### Reference source impedance
bias_gen's copies were first tuned against a reference source of 1 Mohm, while the first benches
had 10 Mohm. I_U then read 3.6% high. The benches now model the reference as 10 uA in parallel with
1 Mohm and 100 fF, the same as the tuning.

### Input buffer gain
in_buf passes 0.985 of the input current at every corner, against the plan's 0.99. The sink's output
conductance at a 0.25 V drain (about 18 uS) against the common-gate device's 1.4 mS costs 1.2%, and
the common-gate device's output resistance into node A another 0.3%. Longer or wider sinks made it
worse or lowered the pole. A cascoded or regulated sink would need node X higher. The 0.13 dB is
carried in the gain budget for now.

### Bias generator power
bias_gen draws 0.18 mW at typical against the plan's 0.15 mW. Holding in_buf's offset near 0.25 uA
needed a vbn reference of four sink units (50 uA), and the untrimmed step and window references take
48 uA. The filter's total of 0.53 mW is well inside the 1.1 mW row, so this stays as it is for now.

### Comparator speed
The window comparator decides a 0.5 uA overdrive in 2.7 ns at typical and 4.4 ns at slow_cold,
against the plan's 1 ns. A faster variant with shorter inverters decided in 2.1 ns but its low
threshold spread to 0.28 uA at 3 sigma. The accurate one was kept, since the test samples 15 ns after
the step. The speed target stays open.

### Feedback cascode at slow_cold, code 7
The first feedback mirror was 12/0.5 um with 4.2 kohm of degeneration (0.1 V at 25 uA). At
slow_cold with trim code 7 (32 uA) its diode node fell to 0.31 V, while the cascode source of
integrator 2's copy sat at 0.25 V. That cascode was then in triode, and the DC gain moved from
0.991 at code 4 to 1.011 at code 7. The pair is now 16/0.4 um with 2.1 kohm, so the diode node sits
at 0.43 V there (the cascode keeps 0.16 V) and the DC gain is 0.988 at code 7 against 0.986 at
code 4. The smaller degeneration costs about 0.05 dB of DC gain through the pair's Vds difference
and a little offset. The mirror's gate pole is near 430 MHz at typical (390 MHz at slow_hot,
470 MHz at fast_cold), below the plan's ten times the cutoff, and the lead resistor covers it.

## Operating points
Node voltages from an operating point of the whole filter with the input idle.

| Node | typical, code 4 | slow_cold, code 4 | slow_cold, code 0 | slow_cold, code 7 |
|---|---|---|---|---|
| vdd | 1.200 | 1.080 | 1.080 | 1.080 |
| node A (integrator 1 gate) | 0.430 | 0.468 | 0.414 | 0.498 |
| node B (integrator 2 gate, g2) | 0.428 | 0.469 | 0.414 | 0.500 |
| node X (iin) | 0.252 | 0.212 | 0.161 | 0.243 |
| integrator diode and copy drains | 0.283 to 0.296 | 0.233 | 0.168 to 0.173 | 0.270 to 0.274 |
| feedback mirror gate | 0.659 | 0.475 | 0.544 | 0.431 |
| feedback mirror source | 1.147 | 1.024 | 1.051 | 1.005 |
| vbnc | 0.670 | 0.678 | 0.573 | 0.740 |
| vbp | 0.580 | 0.415 | 0.487 | 0.373 |
| vbpc | 0.358 | 0.237 | 0.337 | 0.203 |
| PMOS unit drain (node-B source) | 0.898 | 0.828 | 0.877 | 0.821 |
| output copy drain | 0.291 | 0.236 | 0.173 | 0.275 |

## Offset budget
Estimated from the kit's mismatch coefficients (NMOS 3.9 mV um, PMOS 2.2 mV um) and gm/I at typical.
Each term is the output offset that one group's ratio error gives, one sigma.

| Group | Devices | Area each | Sigma at iout |
|---|---|---|---|
| integrator 1, diode against copy | sg13_lv_nmos 9.6/3.2 | 31 um² | 0.22 uA |
| integrator 2, diode against feedback copy | sg13_lv_nmos 9.6/3.2 | 31 um² | 0.22 uA |
| integrator 2, diode against x2 output copy | 9.6/3.2 and 19.2/3.2 | 31 and 61 um² | 0.37 uA |
| feedback PMOS mirror with rppd | sg13_lv_pmos 16/0.4, rppd 1/8 | 6.4 um² | 0.26 uA |
| node-B source, 2 I_U | four PMOS units 8/2 | 16 um² | 0.11 uA |
| output return, 2 I_U | four PMOS units 8/2 | 16 um² | 0.11 uA |
| in_buf sink against return | NMOS 80/8, PMOS 40/2 | 640 and 80 um² | 0.23 uA |
| total (root sum of squares) | | | 0.62 uA |

The 40-sample mismatch run at slow_cold gave a sigma of 0.57 uA and a mean of -0.31 uA, so the
offset row reads -2.01 to +1.38 uA at 3 sigma. The mean comes mostly from node X feeding the DAC
model's 1 Mohm (about -0.25 uA) and from in_buf's own bias.

## Trim
The cutoff at each trim code, from the ac bench at typical: code 0 35.9 MHz, code 4 50.3 MHz and
code 7 58.6 MHz, and at slow_cold codes 0 and 7 give 37.8 and 63.8 MHz. That is about 6% a code around
the middle, -29% and +17% at the ends.
