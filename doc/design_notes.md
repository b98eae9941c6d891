# Banmira design notes

These notes keep what went wrong on the way to the first transistor cut and to the drawn core, why,
and what was changed. Figures of the first cut come from the schematic with estimated wire loads.
Figures of the second cut come from the schematic core where a line says "schematic" (the headroom
table needs device probes, which the extracted netlist does not keep) and from the extracted core
where it says "extracted". All were simulated with `signoff sim signoff/banmira.toml BENCH --corner
CORNER`, or with `signoff sim crossings/crossings.toml stack --schematic` for the headroom table.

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
0.43 dB at typical and at most 0.55 dB over the corners. This lead was removed in the second cut
(see "Stopband of the first cut" below).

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

## Design failures of the second cut

### Headroom at node A at fast and hot
At fast_hot (ff, 1.08 V, 85 C) the first cut lost 0.40 dB of DC gain against 0.18 dB at typical.
The long NMOS devices have a threshold near 0.13 V there, so node A (one integrator Vgs) fell to
0.39 V while node X stayed near 0.30 V. in_buf's common-gate device and the cascodes above the
integrator mirrors then ran below their saturation voltage. We first wrote the headroom table below
(Vds minus PSP's own vdss for every device from a rail to nodes X, A, B, F and the output copy's
drain, with -10 uA at the input) and then tried three levers, each run at fast_hot, typical and
slow_cold with `signoff sim signoff/banmira.toml ac`:

1. rppd source degeneration of every integrator device (about 60 mV, then 100 mV at 25 uA), with a
   matching resistor under vbnc's diode. Node A rose with the degeneration, which brought the
   common-gate device from -75 to -21 mV and in_buf's gain at fast_hot to 0.985. The
   cascodes did not gain, because the degeneration lifts a main device's source and gate together.
   The DC gain at fast_hot stayed at -0.40 dB.
2. A lower vbnc (its diode 1.0, 1.3, 1.6 and 2.0 um wide), which moves margin from the main devices
   to the cascodes. At 2.0 um integrator 1's copy cascode reached +11 mV at fast_hot and the gain
   -0.31 dB, but the main devices fell about 50 mV below vdss at slow_cold with code 7. THD at
   slow_cold was -47.2 dBc at 1.3 um and -44.7 dBc at 1.45 um, which we kept.
3. Node X moved with in_buf's gate bias (the vcg diode 1 um wide and 2.5 to 5 um long). This trades
   margin between the sink and the common-gate device one for one, and their sum is fixed by node A.

No lever clears every cascode by 50 mV at fast_hot, and the table shows why. A cascoded diode needs
Vgs of its main device to exceed the main device's vdss plus the cascode's vdss, and at ff and 85 C
the first difference is only about 0.13 V while a 9.6/0.5 cascode has a vdss of 0.17 V. The DC gain
row at fast_hot (at most 0.3 dB from 0 dB) was met by the other changes of this cut: the cascoded
feedback mirror (its ratio is 1.002 at every corner against 1.016 before), degeneration, and an
output copy 1.3% wider with its resistor 1.3% shorter, which takes back in_buf's current loss
(0.986 at every corner, from the sink's output conductance). in_buf's return and the output return
were widened by 0.75% and 1.25% so that the wider copy and the DAC resistor's 0.25 uA add no offset.
The DC gain is now -0.24 dB at fast_hot and -0.08 dB at typical (extracted core). The cascodes
that still sit below vdss are listed as an open item.

Headroom, Vds minus vdss in mV, schematic core, -10 uA at the input, trim code 4 unless named:

| Device | Node | first cut, fast_hot | fast_hot | slow_cold, code 7 |
|---|---|---|---|---|
| in_buf sink | X | 54 | 63 | 55 |
| in_buf common gate | X to A | -75 | -21 | 257 |
| in_buf return unit | A | 33 | 39 | 13 |
| in_buf return cascode | A | 231 | 164 | 51 |
| feedback copy | A | 466 (no cascode) | 122 | 104 |
| feedback copy cascode | A | | 167 | 55 |
| integrator 1 diode cascode | A | -139 | -125 | 130 |
| integrator 1 diode | A | 79 | 84 | 73 |
| node-B source unit | B | 32 | 38 | 8 |
| node-B source cascode | B | 178 | 71 | -28 |
| integrator 1 copy cascode | B | -99 | -48 | 209 |
| integrator 1 copy | B | 106 | 114 | 76 |
| integrator 2 diode cascode | B | -89 | -36 | 217 |
| integrator 2 diode | B | 54 | 24 | -3 |
| feedback diode | F | 244 | 108 | 107 |
| feedback diode cascode | F | | -71 | 156 |
| integrator 2 feedback copy cascode | F | 70 | 109 | 37 |
| integrator 2 feedback copy | F | 75 | 35 | -12 |
| output copy | copy_drain | 72 | 26 | -10 |
| output cascode | iout | 35 | -4 | 79 |
| output return unit | iout | 29 | 36 | 14 |
| output return cascode | iout | 46 | 38 | 111 |
| vbpc sink in bias_gen | vbpc | | -92 | -129 |

| Node (V) | fast_hot | slow_cold, code 7 |
|---|---|---|
| X (iin) | 0.294 | 0.243 |
| A | 0.418 | 0.605 |
| B (g2) | 0.512 | 0.686 |
| F (feedback diode) | 0.662 | 0.502 |
| vbnc | 0.710 | 0.816 |
| vbpc | 0.300 | 0.196 |

The first-cut column was run with the output copy already moved into the core. At slow_cold with
code 7 the node-B cascode and integrator 2's devices sit 3 to 28 mV inside vdss, and the DC gain
there is -0.21 dB (extracted). The vbpc sink row belongs to a later repair (see the design review).

### Stopband of the first cut
With the rppd in series with MIM 1, integrator 1 stopped integrating above the lead zero and the
stopband fell at about 28 dB a decade (-29.6 dB at 400 MHz at typical). We first moved the lead into
the feedback branch as a MIM across the source resistor of integrator 2's feedback copy. With a
degeneration of gm R of about 0.5 the most it gives is 12 degrees. A 10 um MIM left the shape error
at 1.51 dB, and 20 and 30 um MIMs at 1.29 and 1.28 dB. We then took away the need for it. The excess phase came from
the long devices and from the degenerated feedback mirror, whose diode node sat at (1/gm + R) C.
The integrator devices are now 6/1 um, degenerated by 4 kohm, and the feedback mirror is a cascoded
pair with no resistors. Q is set by making node A's capacitor larger than node B's (MIMs of 20.5
and 9.75 um), since unequal time constants lower Q. The gain at eight times the cutoff is now -35.1
to -37.3 dB (extracted) against -36.1 dB for an ideal second-order filter.

### Lowering the loop gain instead of the excess phase
One attempt lowered Q by a feedback mirror ratio below one (copy 10 um against a 16 um diode). The
shape error fell to 0.34 dB, but THD at typical went from -44.3 to -34.8 dBc (-31.3 dBc at
slow_cold), because the two
integrators no longer carried equal and opposite signals and their second harmonics stopped
cancelling. The ratio is back at one.

### Trim range under degeneration
Degeneration makes the integrators' gm depend less on current, so the trim moves the cutoff less.
At slow_cold (extracted, `make crossings`) code 0 gives 39.2 MHz and code 7 gives 48.6 MHz against
47.1 MHz at code 4, which is -17% and +3%. The first cut gave about -29% and +17%. The capacitor
trim (see Trim) replaced the current trim.

### Noise
Input-referred noise at 1 MHz rose from 10.0 to 10.8 pA/rtHz at typical (`.noise`), above the 10
pA/rtHz stretch row. The degeneration resistors and the shorter integrator devices both add output
noise current. The stretch row gates nothing and is listed as an open item.

### Layout: PMOS rows out of reach of a well tie
Adding the feedback cascode row put the top fingers of the feedback pair more than 20 um from the
nearest NWell tie, and the kit's DRC reported six LU.a errors. A third ntap1 row now sits between
the feedback rows and the node-B source rows.

### Window comparator late for the early check
With the first-cut core, above_lo rose only 1.3 ns before the early check edge at slow_hot and
2.6 ns before it at fast_hot (the testmode deck on the schematic, measured as early_margin_ns now
is). Most of the delay was in the shunt-feedback amplifier. At slow_hot low_out
lagged the test current by about 1.8 ns, because the 0.5 um inverters run at only 9 uA there and
have to drive the replica's gate and Miller capacitance. The inverters now have an 8/0.25 um PMOS
and a 2.6/0.45 um NMOS, which sets most of the trip-point mismatch, and the feedback rppd is 128 um
long instead of 192 um. The faster low side left the follower loop at comp_in less damped at fast_cold
(high_gate_ring_pct in block_window rose from 0.8% to 10%), so a 2/0.8 um NMOS capacitor now loads
high_gate, which brings it to 4.2%. A wider feed follower damped the loop too, but it slowed the
high decision to about 7 ns at typical.

With the current core, block_window gives t_decide_ns of 2.3, 3.2 and 3.6 ns at typical, slow_cold
and slow_hot (2.7, 4.4 and 4.8 ns before), and testmode gives an early margin of 4.8 ns at slow_hot
and 5.4 ns at fast_hot (3.8 and 4.9 ns with the old comparator). A 60-sample mismatch sweep of the
thresholds at the comparator input, run outside the sign-off benches, kept sigma at 0.078 uA (low)
and 0.057 uA (high) at typical and at 0.081 and 0.065 uA at slow_cold. The low threshold moved by
at most 0.03 uA. The comparator now draws 113 uA at typical in block_window instead of 61 uA. The
1 ns decision budget stays open.

### Comparator delay on a ramp
The search times the test current's crossing of a reference, so what counts is the comparator's
delay at the slope of the step (about 2 uA/ns at 50 MHz), not at a 0.5 uA overdrive step.
block_window now ramps the test current through the low threshold at 2 uA/ns, up and then down,
and takes the delay from the current's own crossing of the DC trip point to above_lo at mid-supply.
On the schematic (`signoff sim signoff/banmira.toml block_window --corner C`, one run a corner):

| Corner | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| ramp_delay_ns, rising | 1.33 | 1.83 | 1.99 | 1.52 | 1.10 |
| ramp_delay_fall_ns, falling | 1.37 | 1.84 | 2.06 | 1.52 | 1.08 |

The delay spreads by 0.9 ns over the corners, against the search budget's ±0.2 ns, and misses the
1.5 ns row at slow_cold, slow_hot and fast_hot. Probing the ramp at slow_hot showed where it goes:
the feed follower delivers the trip current about 0.45 ns late (comp_in has the test cascodes' drains
on it), low_out reaches low_node's level 0.4 ns after that, the replica inverter takes another
0.4 ns to reach low1's trip, and the two buffers 0.35 ns. Every stage runs on a few uA, so every
stage slows with gm at slow_hot. Three attempts at slow_hot, none kept:

| Attempt | rising (ns) | falling (ns) | Result |
|---|---|---|---|
| feedback rppd halved (64 um) | 1.79 | 1.84 | 1.16 ns at typical and 0.90 ns at fast_cold, so the spread stays 0.9 ns, and the shunt ring at fast_cold rises to 5.4% |
| and the replica inverter doubled | 1.87 | 1.92 | slower, because low_out then drives twice the gate |
| feedback rppd quartered (32 um) | 1.81 | 1.85 | no gain over 64 um, so R is not the limit; a skewed first buffer saved 0.1 ns rising and lost it falling |

The comparator is unchanged. A delay that does not spread needs a faster front end at a higher
current (comp_in's capacitance against the follower's gm sets the first 0.45 ns), or a search that
does not time the comparator at all. The row stays on the pending list.

### Sequencer: start held high through a reset
The self-checking RTL bench showed that a start held high while rst_n fell and rose again ran a
new test once reset ended. Reset cleared the start synchroniser to 0, so the held level read as a
rise three edges later. The synchroniser and the flop behind it now reset to 1, so only a start
that is seen low and then high after reset runs the test. The bench keeps the case (start held
high through a reset, then released and pulsed), which the old reset values fail with six misses.

## Output compliance

The plan asks for an output compliance of 0.35 V to vdd - 0.35 V. The compliance bench
(`benches/compliance.sp`) sweeps the load voltage behind the 500 ohm load from 0 V to vdd with
+5 uA and then -5 uA at the DAC, takes the DC gain at each point, and reports the range around
0.55 V in which the gain stays within 0.1 dB of its value at 0.55 V. The search itself is
`benches/compliance.py`. These are its figures for the circuit as it stands (extracted core):

| Corner | low_v (V) | high_v (V) | plan (V) | gain at 0.55 V (dB) | iin (V) |
|---|---|---|---|---|---|
| typical | 0.363 | 0.935 | 0.35 to 0.85 | -0.08 | 0.257 |
| slow_cold | 0.356 | 0.844 | 0.35 to 0.73 | -0.10 | 0.217 |
| slow_hot | 0.408 | 0.790 | 0.35 to 0.73 | -0.13 | 0.304 |
| fast_hot | 0.407 | 0.790 | 0.35 to 0.73 | -0.24 | 0.304 |
| fast_cold | 0.328 | 1.072 | 0.35 to 0.97 | -0.08 | 0.221 |

The upper end meets the plan at every corner and the lower end misses it by 6 to 58 mV at four of
them. Note that the gain criterion sees the PMOS return only through the output resistance against
500 ohm. The return's current still moves with the load, and that shows up as offset instead. With
no input, the output current at 0.35 V and at vdd - 0.35 V differs from its value at 0.55 V by the
amounts below. These figures and the headroom table below come from the output stack deck on the
schematic core, `signoff sim -j 2 crossings/out_stack.toml out_stack --schematic`.

| Corner | at 0.35 V (uA) | at vdd - 0.35 V (uA) |
|---|---|---|
| typical | +0.46 | -0.58 |
| slow_cold | +0.25 | -0.29 |
| slow_hot | +0.95 | -0.73 |
| fast_hot | +1.06 | -0.72 |
| fast_cold | +0.25 | -0.51 |

### Headroom of the output stack
The output stack deck probes the branch at a 0.55 V load with no input (Vds against PSP's vdss, as
in the headroom table above). The branch is saturated from copy_drain plus the NMOS cascode's
vdss up to return_drain less the PMOS cascode's vdss.

| | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| copy_drain (V) | 0.327 | 0.282 | 0.371 | 0.390 | 0.292 |
| output copy in the core, Vds - vdss (mV) | 48 | 20 | 55 | 71 | 42 |
| NMOS cascode 19.2/0.5, vdss (mV) | 140 | 120 | 163 | 165 | 123 |
| return_drain (V) | 0.899 | 0.826 | 0.796 | 0.772 | 1.035 |
| return 32.4/2, Vsd - vdss (mV) | 54 | 33 | 8 | 36 | 61 |
| PMOS cascode 32/0.5, vdss (mV) | 166 | 146 | 188 | 189 | 148 |
| saturated load range (V) | 0.47 to 0.73 | 0.40 to 0.68 | 0.53 to 0.61 | 0.56 to 0.58 | 0.42 to 0.89 |

The output copy sits about 0.1 V up on its rppd, so at fast_hot copy_drain cannot fall below about
0.32 V before the copy itself leaves saturation. Any cascode above it adds its own vdss, and no MOS
cascode gets that much below 4kT/q, about 0.12 V at 85 C. A saturated stack therefore starts near 0.44 V at
fast_hot whatever the cascode. For square-law devices the lower edge is vbnc less the cascode's
threshold, so a wider cascode only moves margin between itself and the copy. At the top, the return
units (2 um long, 12.5 uA each) have a vdss of 0.27 V at fast_hot, so return_drain cannot rise above
0.81 V, and a cascode brings the upper edge to about 0.69 V at best against the 0.73 V asked. The
0.1 dB criterion is looser than saturation, because the gain holds until the copy itself leaves
saturation. At fast_hot the gain is 0.1 dB down at 0.41 V, where the copy still has about 30 mV.

### Attempt 1: wider and shorter output cascodes
Twice the width (NMOS 38.4/0.5 um and PMOS 64/0.5 um, in both positions) gave 0.393 to 0.802 V at
fast_hot, 0.390 to 0.800 V at slow_hot, 0.345 to 0.944 V at typical, 0.322 to 0.844 V at slow_cold
and 0.309 to 1.079 V at fast_cold. The cascodes then run at half the copy's density, which lifts
copy_drain by 37 mV at fast_hot, and the DC gain there rose from -0.24 to -0.16 dB. Shorter
cascodes did not help further. At 0.25 um and twice the width fast_hot reached 0.384 V but
slow_cold fell back to 0.369 V and the output current with no input moved by +0.4 to +0.7 uA at
every corner, and at 0.13 um the gain at 0.55 V fell to -0.36 dB at fast_hot. The wider version
failed testmode at typical, slow_cold and slow_hot, because the idle run read above 10 uA at the
baseline check. The cascode gates switch between a rail and vbnc or vbpc on test_en, and twice the
gate charge pulled vbnc from 0.713 to 0.50 V and pushed vbpc from 0.356 to 0.59 V at typical (0.58
and 0.51 V with the present sizes). About 40 ns later, when the baseline is sampled, they were
still 30 and 67 mV off. Not kept.

### Attempt 2: local cascode gate levels
We first moved the output cascode gates with ideal sources at fast_hot, keeping the present sizes.
An NMOS gate 40 mV below vbnc lowered copy_drain with it and made things worse (low_v 0.415 V, gain
at 0.55 V -0.34 dB). Gates 40 and 80 mV above vbnc left low_v at 0.405 and 0.407 V, and moved the
output current with no input by -0.34 and -0.63 uA. A PMOS gate 40 mV either side of vbpc moved
high_v by at most 3 mV and the output current by 0.3 to 0.5 uA. The gate level alone does not move
the lower edge, because the copy under the cascode sets it.

We then made the gate levels locally, as replicas of bias_gen's vbnc and vbpc legs at four times
the current (25 uA each), with the wider cascodes of attempt 1 on them. The test_en kick stayed on
the local lines, and the shared vbnc moved by 10 mV and was back within 20 ns. Three side effects
showed up. The cutoff at fast_hot fell from 40.09 to 39.75 MHz, because the output cascode gates no
longer loaded vbnc and vbpc, and MOS capacitors of the old gate size brought it back to 39.96 MHz.
The wider PMOS cascodes raised the return current by 0.44 uA (their lower Vsg leaves the return
units more Vsd). The wider test cascode slowed the comparator, with t_decide at slow_hot going from
3.65 to 4.77 ns and the follower ring at fast_cold from 4.2 to 6.9%. So the last form kept only the
output NMOS cascode at twice the width, on a local leg 35 mV below vbnc (its rppd 9.2 um long
instead of 15.4 um) so that copy_drain stays at the integrator drains' level. The test cascode and
the PMOS pair stayed at their present sizes on vbnc and vbpc.

| Corner | low_v (V) | high_v (V) | gain at 0.55 V (dB) | shift at 0.35 V (uA) | THD at 1.08 V (dBc) |
|---|---|---|---|---|---|
| typical | 0.349 | 0.935 | -0.06 | +0.37 | -48.1 |
| slow_cold | 0.352 | 0.847 | -0.11 | +0.22 | -43.8 |
| slow_hot | 0.391 | 0.788 | -0.10 | +0.83 | -46.5 |
| fast_hot | 0.392 | 0.789 | -0.22 | +0.92 | -48.0 |
| fast_cold | 0.314 | 1.072 | -0.06 | +0.20 | -50.1 |

The output current with no input stayed within 0.08 uA of its present value at every corner, and
the ac, thd, step, startup and testmode benches met their rows at every corner. block_window did not,
because lo_at_9 read 1 at slow_hot and fast_hot. Its stand-in vbnc is a diode on a 0.3 V source and
sits at 0.599 V at fast_hot against 0.676 V on the local leg (bias_gen gives 0.710 V), so in that
bench the two positions see different cascode gates. We did not keep it. It gains 15 mV at the hot
corners and still misses the plan there by 40 mV, it costs 0.9 dB of THD at slow_cold and 25 uA, and
its match between the two positions rests on two bias legs tracking, which the block bench cannot
judge without a new stand-in.

### Margin of the +8 uA screen at fast_hot
In the +8 uA run of testmode at fast_hot the test current settles at 22.1 uA against the 22 uA
reference, and above_hi rises only at 590 ns, helped by the ring that test_en's kick leaves on vbnc
and vbpc. With the test cascode's gate on a local line, as in one form of attempt 2, that ring was
gone, the current settled at 21.97 uA, and the run reported PASS where it must report FAIL. The
screen passes today by about 0.1 uA at fast_hot, which is listed as an open item.

### Attempt 3: a different return stack
With the PMOS cascodes used as plain switches (their gates at vss when selected), the return units
alone carry the load. At fast_hot high_v rose to 0.808 V, but the output current with no input moved
from -0.21 to +0.79 uA, and it shifted by -0.93 uA at 0.73 V and +1.22 uA at 0.35 V. The 2 um units
alone have only about 190 kohm near 0.55 V. A return four times wider (129.6/2 um) on a gate from a
matching diode, fed by an ideal 50.6 uA and with the cascodes of attempt 1 at 0.25 um, gave a high_v
of 0.90 V and a shift of -0.39 uA at 0.73 V. It was not built. Its gate needs a chain from vbp (a
PMOS unit, an NMOS mirror and the wide PMOS diode), and to keep the return's share of the offset
near its 0.11 uA each added mirror must match to about 0.1%. At gm/I of 10 per volt that takes
about 3000 um² of gate on each NMOS and 1000 um² on each PMOS of those mirrors. Neither form was kept.

### Where this leaves the output
out_mirror is unchanged, and so is every size that bears on mismatch. The lower edge cannot reach
0.35 V at slow_hot or fast_hot from out_mirror alone. It would take a lower saturation voltage of
the output copy in the core (less voltage on its rppd or a wider copy), and the core is drawn. The
upper edge meets the plan by the gain criterion, but the DC current moves by about 0.7 uA at
vdd - 0.35 V at the hot corners. The output compliance stays an open item.


### Branch current between modes
test_en steers the output branch from the pin's cascode to the test cascode. The branch should
carry the same current in both positions, so that the test judges the pin's current. The mode-shift
deck (`crossings/mode_shift.sp`, `signoff sim crossings/out_stack.toml mode_shift --corner C`,
extracted core, no input, run by hand) compares the two operating points:

| Corner | copy_drain, normal (V) | copy_drain, test (V) | comp_in (V) | net branch current, test less normal (uA) |
|---|---|---|---|---|
| typical | 0.327 | 0.321 | 0.451 | +0.09 |
| slow_cold | 0.282 | 0.274 | 0.396 | +0.16 |
| fast_hot | 0.390 | 0.342 | 0.390 | +0.62 |

At fast_hot comp_in sits at copy_drain's normal level, so the test cascode is in triode and pulls
copy_drain down by 48 mV. The output copy then loses 0.58 uA, and the test reads the part 0.62 uA
high. An earlier reading of the second cut gave 0.32 uA here. The figure above replaces it on the
pending list (test-switch).

## Operating points of the first cut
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
This budget is the first cut's. Estimated from the kit's mismatch coefficients (NMOS 3.9 mV um, PMOS 2.2 mV um) and gm/I at typical.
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

In the second cut the integrator units are 6/1 um with 4 kohm of degeneration, the feedback mirror
is cascoded without resistors, and the output copy is part of the core's array. The 40-sample run at
slow_cold on the extracted core (the whole sign-off run of 2026-12-25) gave a mean of -0.21 uA and a
sigma of 0.62 uA, so the offset row reads -2.08 to +1.65 uA at 3 sigma, and the gain error -0.280 to
+0.044 dB.

With the capacitor trim and the reference DAC the same run (the whole sign-off run of 2026-12-26)
gives a mean of -0.25 uA and a sigma of 0.71 uA, so the offset row reads -2.39 to +1.89 uA, and the
gain error -0.294 to +0.092 dB. Neither addition carries DC current into a signal node, and with
the segments' top plates moved to vss the offsets of a short run agree to 1 pA sample by sample
(Trim). The new instances shift every later device's draw, so this run draws other parts, and its
sigma lies within the spread of 40-sample estimates of the same design (the model's 1000 samples
give 0.72 uA at slow_cold).

## Trim
The 3-bit trim switches capacitance, not current. I_U stays at 25 uA at every code (both unit legs
of bias_gen are always on), so every code has the operating points and headroom of code 4. Each
integrating node carries three cap_cmim segments beside its main MIM, each with its bottom plate
switched to vss by an NMOS. bias_gen inverts the trim pins into the active-high selects cap_on2 to
cap_on0, so segment k is connected while trim bit k is low, and a higher code gives less
capacitance and a higher cutoff. Code 4 connects segments 0 and 1.

| Port | Block | Direction | Function |
|---|---|---|---|
| trim2, trim1, trim0 | banmira, bias_gen | in | trim code, 4 (100) is the middle |
| cap_on2, cap_on1, cap_on0 | bias_gen out, core in | internal | high connects segment k on both nodes |

A current trim runs into the degeneration (gm_eff = gm/(1 + gm R) with gm R near 1), and +20% would
need about twice the unit current, with the power and headroom that go with it. A switched
degeneration resistor would put a switch in every mirror source. Capacitance moves ω0 alone when
both nodes change in one ratio, because Q follows τ1/τ2 and not the loop's speed. The segments of
each node are therefore the same fraction x of that node's fixed capacitance C0 (code 7, every
segment off, the off switches' drain junctions included).

| Node | C0, code 7 (pF) | code 4 (pF) | code 0 (pF) | Cu (fF) | x = Cu/C0 | main MIM side (um) | segment sides (um) |
|---|---|---|---|---|---|---|---|
| A (nodea) | 0.692 | 0.837 | 1.039 | 47.1 | 0.068 | 17.62, was 20.5 | 5.63, 8.14, 11.70 |
| B (g2) | 0.257 | 0.310 | 0.384 | 17.3 | 0.067 | 7.27, was 9.75 | 3.40, 4.93, 7.10 |

The capacitances are the model's fit of the extracted core at typical (`signoff sim
signoff/banmira.toml model --corner typical`, run in copies of the tree with the fixture's
trim_code set to 0 and 7). τ1/τ2 is 2.679 at code 7, 2.683 at code 4 and 2.689 at code 0, against
2.685 before the change, so Q stays where it was. Node B's MIM is less than half of its
capacitance, so its segments add up to 1.6 times its new main MIM.

The segment weights are 1, 2.08 and 4.28 Cu rather than 1, 2 and 4. With binary weights the largest
step is the one from code 6 to 7 (Cu over C0), while the range below code 4 depends on the heaviest
segment. Raising segments 1 and 2 by 4% and 7% makes the steps from 3 to 4, 5 to 6 and 6 to 7 about
equal and wins back about 0.7 points of range at code 0 for a slightly smaller largest step
(schematic).

Each switch adds a zero at 1/(2π Ron Cseg). The switches are sized with their segments, so Ron Cseg
is about the same for all six.

| Switch | W/L (um) | Ron at fast_cold (ohm) | Cseg at fast_cold (fF) | Ron Cseg (ps) |
|---|---|---|---|---|
| Xsa0, Xsa1, Xsa2 (node A) | 0.8, 1.6, 3.2 / 0.13 | 721, 345, 173 | 44, 91, 187 | 31, 31, 32 |
| Xsb0, Xsb1, Xsb2 (node B) | 0.3, 0.6, 1.2 / 0.13 | 1905, 976, 469 | 16, 34, 69 | 31, 33, 32 |

Ron comes from an operating point of each switch alone at ff, 1.32 V and -20 C with 10 mV across
it, and Cseg is the drawn segment at the bcs capacitance. The zero sits near 5 GHz, above 20 times
the highest cutoff (1.6 GHz at code 7, fast_cold) and well inside the budget of 0.12 ns.

The trim bench (`benches/trim.sp`) runs the AC response at every code through `alterparam` and
prints the cutoff of each code, the range of codes 0 and 7 against code 4, and the smallest and
largest step between neighbouring codes. Cutoff in MHz, extracted core, from `signoff sim
signoff/banmira.toml trim --corner CORNER --out build/sim_trim_CORNER`:

| Code | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 40.73 | 36.84 | 31.74 | 31.75 | 51.48 |
| 1 | 42.84 | 38.79 | 33.39 | 33.36 | 54.08 |
| 2 | 45.44 | 41.20 | 35.42 | 35.33 | 57.27 |
| 3 | 48.12 | 43.71 | 37.54 | 37.36 | 60.55 |
| 4 | 51.82 | 47.17 | 40.46 | 40.17 | 65.04 |
| 5 | 55.26 | 50.43 | 43.19 | 42.76 | 69.20 |
| 6 | 59.69 | 54.65 | 46.72 | 46.10 | 74.53 |
| 7 | 64.33 | 59.11 | 50.45 | 49.58 | 80.10 |
| code 0, code 7 against code 4 (%) | -21.4, +24.2 | -21.9, +25.3 | -21.6, +24.7 | -21.0, +23.4 | -20.9, +23.2 |
| smallest and largest step (%) | 5.2, 8.0 | 5.3, 8.4 | 5.2, 8.2 | 5.1, 7.8 | 5.0, 7.7 |

The trim is monotonic at every corner. The tightest figures are code 0 at fast_cold (-20.9%, 0.9
points inside the -20% row) and the step from code 5 to 6 at slow_cold (8.4%, 0.6 points inside the
9% row). With ±20% available, fast_hot (40.2 MHz at code 4) reaches 49.6 MHz at code 7 and fast_cold
(65.0 MHz) reaches 51.5 MHz at code 0.

Code 4 is unchanged at typical (extracted core, `signoff sim signoff/banmira.toml BENCH --corner
typical` on the tree before and after the change):

| Row | before | after |
|---|---|---|
| -3 dB frequency (MHz) | 51.79 | 51.82 |
| deviation from the 50 MHz Butterworth (dB) | 0.42 | 0.45 |
| deviation from a Butterworth at the measured cutoff (dB) | 0.076 | 0.071 |
| gain at eight times the cutoff (dB) | -36.48 | -36.31 |
| input impedance at 1 MHz (kohm) | 0.80 | 0.80 |
| THD, 1.08 V (dBc) | -47.7 | -47.8 |
| step overshoot (%) | 5.23 | 5.18 |
| power (mW) | 0.595 | 0.596 |
| start-up (ns) | 248 | 235 |
| early-check margin (ns) | 7.5 | 7.5 |

At the other four corners the cutoff at code 4 moved by at most 0.2% (ac bench, extracted core),
and the step, THD, start-up, testmode and model rows are met there as well. The model follows the
trim, with a cutoff error of 0.26% at code 0, 0.59% at code 4 and 0.96% at code 7 (typical).

The drawn core places the segments in two rows under the main MIMs, node B's row first, each
segment over its switch and each row over a substrate tap and a Metal2 channel for the selects.
The core's own configuration (`signoff run signoff/core.toml`) passes with zero DRC errors, an LVS
match and its layout fault caught. Its area grows from 6761 to 9712 um² and its wiring from 412 to
476 fF, and its AC bench at code 4 gives 51.31, 46.77 and 63.40 MHz at typical, slow_cold and
fast_cold (51.3, 46.7 and 63.5 MHz before). The noise and compliance benches at typical give the
same figures as before (10.8 pA/√Hz, output band 0.364 to 0.935 V). Mismatch runs at slow_cold
(`signoff sim -j 3 signoff/banmira.toml mismatch --corner slow_cold --samples N`, extracted core)
gave an offset σ of 0.84 uA over nine samples and 0.72 uA over 18 more (`--seed 7`), with the
test passing in every sample, against 0.58 and 0.48 uA for the same commands on the tree before the
change. The added instances shift every later device's draw, so the two trees do not get the same
parts. Every sample's offset is the same to 1 pA with the segments' top plates moved from the
nodes to vss (nine samples, schematic core, the same draws), so the segments add no offset. Only
the whole 40-sample run can say whether the spread has moved.

### Headroom at codes 0 and 7
The headroom deck (`crossings/stack.sp`) was run at codes 0 and 7 at slow_cold and fast_hot with
the test step injected and -10 uA at the input (`signoff sim crossings/crossings.toml stack
--schematic --corner slow_cold_code0`, and likewise for slow_cold_code7, fast_hot_code0 and
fast_hot_code7). Codes 0 and 7 give the same operating point to the last digit, because only
capacitance changes with the code.

| Corner | worst core device, Vds - vdss (mV) | vbpc sink in bias_gen (mV) | current trim, code 0 (mV) | current trim, code 7 (mV) |
|---|---|---|---|---|
| slow_cold | -1 (integrator 1 copy) | -59 | -31 (integrator 1 copy) | -129 (vbpc sink) |
| fast_hot | -108 (integrator 2 diode cascode) | -92 | -100 (integrator 2 diode cascode) | -176 (vbpc sink) |

The last two columns are the same deck and corners on the tree before this change. At slow_cold
the code-7 case, which put the vbpc sink 129 mV inside vdss, is gone. At
fast_hot the integrator cascodes sit where they sit at code 4, which is the open stack-headroom
item.

### Design failures of the trim
**Cutoff faster than 1/C.** The plan's Cu = 0.085 C0 gave -23.9% and +30.4% at typical (schematic
core), with a largest step of 10.1%. The cutoff followed C to about the power -1.15, because the
mirrors' fixed excess phase raises Q as ω0 rises. x was lowered to 0.068, which gave -20.3% at
fast_cold and a largest step of 8.3% at slow_cold (schematic).

**Range at code 0 against the largest step.** With binary weights these two rows kept only 0.3 and
0.7 points of margin. The weights 1, 2.08 and 4.28 with x = 0.0665 raised both margins to
about 0.9 points (schematic).

**Wiring of the drawn trim.** The first drawn segments took 2% off the cutoff at code 4 (50.75
against 51.79 MHz at typical) and left code 0 at -19.8% at fast_cold (extracted). The TopMetal1
strips that join the segments' top plates and the plate stubs add 7.5 fF at node A and 5.4 fF at
node B, fixed capacitance that also dilutes the segments. The main MIMs were shrunk by that much,
and the sizing's x was raised from 0.0665 to 0.070, which is 0.068 of the extracted C0.

**Off-grid TopMetal1.** A main MIM side of 17.995 um put the edge of its TopMetal1 riser on a 2.5 nm
point, which the kit's deck refuses. Every MIM side is now a multiple of 10 nm.

## Cutoff search
This section and the next keep the first search, which timed the window comparator. The
search on held levels (below) replaced it.

The sequencer sets the trim itself when `search` rises. It runs three successive-approximation
trials on rising 16 uA steps and three on falling ones, MSB first, takes the mean of the two codes,
checks the code found against the window's limits, and then runs the production test at that
code (README, section Sequencer, has the trials and the ports). A trial holds inject for 8 cycles so
the filter settles at the new code, or 40 cycles where the comparator's reference changes, launches
the step at a rising edge, and samples above_lo on the falling edge 7.5 ns later. The ten trials
take 312 cycles (1.56 us), and the test after them about 31 more.

We sample at 7.5 ns because the step's half-value crossing (4.4 ns at 51.5 MHz), the comparator
delay and the launch do not fit in 5 ns. The clock gives only 2.5 ns steps, so the threshold is set
by the reference levels instead. The sequencer gives them to a 6-bit current DAC on the low
comparator as ref_code, in steps of 0.25 uA. They take 2.01 ns from the step to above_lo at
typical (the comparator's 1.33 ns ramp delay and 0.68 ns by which the transistor filter lags the
ideal step) and a 0.22 ns launch, so the sample sees the current 5.27 ns after the step, where an
ideal part at 51.5 MHz reads 9.81 uA (code 39, 9.75 uA). Falling trials use 16 uA less the level.
Search on transistors, below, gives the tries that set these codes. A rising and a falling trial at one code see the
offset with opposite signs, so the mean of the two codes does not see the offset, to first order.

### Search error budget
The plan's budget, worked with the figures that the benches now give. Each 0.1 ns at the 5.27 ns
instant is 1.9% of cutoff, and the step rises at about 2.05 uA/ns there.

| Term | Bench figure | Cutoff error |
|---|---|---|
| half a trim step | steps of 5.0 to 8.4% (trim bench, extracted core) | ±2.5 to ±4.2% |
| comparator delay on a 2 uA/ns ramp | 1.08 to 2.06 ns over the corners (block_window, schematic) | ±9.3% |
| low reference | ±0.35 uA at 3σ, 0.17 ns | ±3.2% |
| launch | clock-to-Q 0.165 to 0.385 ns (kit Liberty); 0.22 ns typical in the co-simulation | ±2.1% |
| offset and gain | mean of a rising and a falling search | cancelled while both codes stay in range |
| sum in quadrature, and worst case | | ±10.9%, ±18.8% |

The sum misses the plan's ±7% by the comparator term alone. Its spread over the corners (0.98 ns)
is five times the 0.2 ns that the budget allows, and the ramp-delay row is on the pending list with
three recorded attempts.

### Offset breaks the mean of the two codes
The RTL bench showed a second fault, in the plan's decision rather than in a circuit. At the 5.27 ns
instant an offset δ moves the rising trials' threshold by -δ/16 of the step and the falling
trials' by +δ/16, which is about 10% of cutoff per uA. At ±3 uA the two thresholds sit at
38.0 and 67.6 MHz, so for most parts one code ends at 0 and the other at 7. Their mean is then 3 or
4 whatever the part's cutoff. A part at 45 or 56 MHz at code 4 keeps code 4, and a part outside
the trim range reads in range, because the window check needs both edges to agree. The mean holds
only while both codes stay inside the trim range, which for a part centred at code 4 is an offset
below about 2 uA. The 40-sample mismatch run reaches -2.39 and +1.89 uA at 3σ (mismatch bench,
build/mismatch_mm), and its samples lie between -1.54 and +1.75 uA.

A decision that does not see the offset needs the settled levels. The reference DAC on the low
comparator would let the sequencer find the settled baseline and step levels by successive
approximation and place the trial references between them, so that offset and gain drop out of
every trial instead of averaging out. That changes the architecture of the test circuit and has
not had the plan's review. The DAC itself is now in bias_gen (Reference DAC below), and the
sequencer sets only the fixed levels above on it.

### Reference DAC
The low comparator's reference is a 6-bit current DAC in bias_gen, so that the search can compare
the test current with several levels at one instant (rising trials near 9.8, 11.3 and 12.0 uA,
falling ones near 4.0, 4.7 and 6.2 uA). It replaces the five fixed units of ilo. Code 40 gives the
production test's 10 uA, so the window and every other row are unchanged at that code.

| Pin | Direction | Function |
|---|---|---|
| ref5 to ref0 | in, CMOS | DAC code, 0.25 uA a step, MSB first; 40 (101000) is the test's 10 uA |

Each bit is a PMOS unit on the test array's own vbt, cascoded at vbtc at the array's density,
and a PMOS pair under the cascode steers its current to ilo when the bit is high or to vss when it
is low. A unit therefore runs at every code, and vbt and vbtc see the same load whatever the
sequencer asks. Two inverters a bit in bias_gen give the pair's gates. The switches are 0.13 um long
and carry at most 2 uA per um, so the one that is on sits in triode with a few mV across it and the
unit and its cascode stay in saturation in both positions. At slow_cold, with ilo at 0.5 V
(block_bias), the units keep at least 48 mV and the cascodes at least 73 mV above vdss.

| Bit | Weight (uA) | Unit W/L (um) | Cascode W/L (um) | Switch W/L (um) |
|---|---|---|---|---|
| 5 | 8 | 32/8, four 8u/8u units | 16/1 | 4/0.13 |
| 4 | 4 | 16/8 | 8/1 | 2/0.13 |
| 3 | 2 | 8/8, the array's unit | 4/1 | 1/0.13 |
| 2 | 1 | 4/8 | 2/1 | 0.5/0.13 |
| 1 | 0.5 | 4/16 | 1/1 | 0.5/0.13 |
| 0 | 0.25 | 4/32 | 0.5/1 | 0.5/0.13 |

Bits 5 and 3 together hold 320 um² of unit area, the same as the five units they replace, so code 40
keeps the old matching. The block bench (`benches/block_bias.sp`) sweeps the code from 16 to 48 on
the schematic and gives the largest step error against the mean step (DNL). The typical run is
`signoff sim signoff/banmira.toml block_bias --corner typical --out build/after_bias_typ` and the
slow_cold one `signoff sim crossings/crossings.toml block_bias --corner slow_cold --out
build/dac_bias_sc`.

| Code | Ideal (uA) | typical (uA) | slow_cold (uA) |
|---|---|---|---|
| 16 | 4.00 | 3.9998 | 3.8488 |
| 19 | 4.75 | 4.7477 | 4.5693 |
| 40 | 10.00 | 9.9995 | 9.6220 |
| 45 | 11.25 | 11.248 | 10.823 |
| 48 | 12.00 | 11.999 | 11.546 |
| largest DNL, codes 16 to 48 (LSB) | | 0.010 | 0.009 |

At slow_cold the whole array runs 3.8% low, as the fixed ilo did (9.62 uA), so the levels keep
their ratios. At code 40 and typical ilo moves from 10.0008 to 9.9995 uA, istep from 16.0037 to
16.0028 uA and ihi from 22.0017 to 22.0005 uA (block_bias on the tree before and after). Two rows
follow the DAC, its DNL at every corner (at most 0.5 LSB) and code 40 at typical (9.8 to 10.2 uA).

The DC trip of above_lo follows ilo. The crossing deck `crossings/ref_dac.sp` feeds out_mirror in
test mode from bias_gen, sweeps the sunk copy current, and compares the test current at which
above_lo crosses mid-supply with the DAC's ilo at that point (`signoff sim crossings/crossings.toml
ref_dac --corner slow_cold --out build/dac_refdac_sc`, schematic).

| Code | ilo (uA) | trip (uA) | trip - ilo (uA) |
|---|---|---|---|
| 19 | 4.569 | 4.637 | +0.067 |
| 40 | 9.622 | 9.650 | +0.028 |
| 45 | 10.823 | 10.842 | +0.019 |

The production test at code 40 is unchanged (schematic bias_gen, in_buf and out_mirror, extracted
core). Before is a clean copy of the tree without the DAC, after is this tree.

| Figure | Corner | before | after |
|---|---|---|---|
| testmode idle_pass, high_fail, low_fail | typical, slow_hot, fast_hot | 1, 1, 1 | 1, 1, 1 |
| early_margin_ns | typical | 7.299 | 7.325 |
| early_margin_ns | slow_hot | 4.617 | 4.619 |
| early_margin_ns | fast_hot | 5.215 | 5.240 |
| power (mW) | typical | 0.596 | 0.603 |
| -3 dB frequency (MHz) | typical | 51.817 | 51.817 |
| deviation from a Butterworth at the measured cutoff (dB) | typical | 0.071 | 0.071 |

The power rises by 7 uW because the 5.75 uA of the bits that are low at code 40 is dumped. The
startup (235 ns, 9.90 uA) and model (cutoff error 0.59%, yield 100%) benches meet their rows at
typical, and a 2-sample mismatch run at slow_cold (`signoff sim -j 1 signoff/banmira.toml mismatch
--corner slow_cold --samples 2 --out build/after_mismatch_sc`) passes the test in both samples,
with offsets of -0.51 and +0.36 uA.

### Reference settling
With 8 cycles of settling the sequencer would change the code 47.5 ns before a trial's sample, so
the reference would have to settle to 1% within 30 ns. It does not. `crossings/ref_dac.sp` steps the code from 40 to 45 and from 40 to 19
with the test current held near 16 uA, and takes the last time that the current of out_mirror's
ilo diode (xmref_lo, which every ilo copy repeats) lies outside 1% of its final value. The DAC's own
output current settles within 0.5 ns. At slow_cold (schematic, build/dac_refdac_sc):

| Step | ilo diode to 1% (ns) | low threshold at comp_in to 1% (ns) |
|---|---|---|
| 40 to 45 | 76 | 121 |
| 40 to 19 | 166 | 181 |

The low threshold is the sum of the ilo and ihi - ilo sinks at comp_in less the feed to low_node,
so it also waits for the ihi diode and the PMOS diff diode. Every one of these mirrors has 144 um²
devices for matching, three on each NMOS gate line, and the gate lines settle with C/gm of a
device at 5 to 12 uA, about 35 ns at 4.6 uA. Cutting the NMOS mirror devices from 12/12 to 6/6 um
(a quarter of the area) brought the ilo diode to 20 and 51 ns and the threshold to 62 and 101 ns,
with the trip still within 0.08 uA of ilo. That is not enough, and it gives away the mirrors'
matching, so out_mirror is unchanged. A reference that settles in time needs the DAC's current to
reach the comparator without moving a large gate line, for example a DAC current added directly at
low_node on top of a fixed ilo, which lowers the low trip by the DAC's current and leaves the ihi
path alone. That changes the comparator and its window rows, so out_mirror stays as it is and the
sequencer waits instead. A trial that changes the code now holds for 40 cycles before its step, so
the sample comes 207.5 ns after the change, 26 ns after the slowest threshold above has settled to
1%. The trials that keep the code keep the 8 cycles. This doubles the search to 1.56 us, inside the
2 us budget, and a faster reference path stays an open item.

### Design failures of the DAC
**Narrow fingers.** The first cut built bit 1 and bit 0 as single 2u/8u and 1u/8u fingers. They gave
0.525 and 0.281 uA at typical (5% and 12% high, narrow-width effect), and the DNL over codes 16 to
48 was 0.23 LSB. Both now keep the array's 4u finger at 16 and 32 um length, which gives 0.500 and
0.248 uA and a DNL of 0.010 LSB.

**Reference settling.** The code step settles at the comparator in 76 to 181 ns at slow_cold
against 30 ns, because the DAC's current must charge out_mirror's large mirror gates (section above).
Not fixed.

## Search on transistors
The search bench (`benches/search.py`, the command bench `search`) runs the cutoff search on the
whole filter at every corner, with the extracted core and bias_gen, in_buf and out_mirror as
schematics. Its first deck holds the top level with the DAC at iin and the next stage at iout as in
the fixture, the sequencer in co-simulation through `benches/seq_cosim.inc`, and the 200 MHz bench
clock of the testmode deck. The sequencer's trim and ref_code outputs drive the filter's trim and
ref pins, and the trim pins hold code 3, so a search that left the trim alone would show. Reset is
released at 20 ns and search rises at 40 ns, with no input current, and the transient runs to
1.8 us. The code and in_range are read 1 ns after search_done rises, and the verdict at the end of
the run. The second deck is the AC response of the whole filter in normal mode with the trim pins
held at the code found, and the cutoff lies 3 dB below the gain at 100 kHz, as in the ac bench.

| Figure | Meaning | Row |
|---|---|---|
| search.code | trim code on the sequencer's trim outputs after the search | |
| search.f3db_mhz | -3 dB frequency at that code | search_cutoff, 45 to 55 MHz |
| search.in_range | in_range after the window check | search_in_range, at least 1 |
| search.search_ns | time from the rise of search to the rise of search_done | search_time, at most 2000 ns |
| search.verdict_pass | test_pass high and test_fail low at the end of the run | |

A logic output that sits between 20% and 80% of the supply where it is read, a search_done that
never rises, a verdict that is missing or doubled, and an operating point that falls back to a
transient one each end the bench with an error. The figures below come from `signoff sim
signoff/banmira.toml search --corner CORNER --out build/search_CORNER` on commit 13f0b04, which is
main with the reference DAC and the sequencer's 40-cycle reference settling merged, and with the
first reference codes (45, 47 and 39). The codes that replaced them follow. CPU time is
the user and system time of that command, two runs at a time on this 8-core machine.

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| code found | 6 | 7 | 7 | 7 | 1 |
| -3 dB frequency at that code (MHz) | 59.68 | 59.09 | 50.44 | 49.57 | 54.06 |
| in_range | 1 | 1 | 0 | 0 | 1 |
| search time (ns) | 1572.8 | 1572.7 | 1572.8 | 1572.7 | 1572.8 |
| verdict_pass | 1 | 1 | 0 | 0 | 1 |
| code nearest 50 MHz (trim bench) | 4 | 5 | 7 | 7 | 0 |
| CPU time (s) | 75.4 | 72.8 | 66.1 | 66.4 | 79.7 |

The search time is met with 427 ns to spare, and it is the same at every corner because the
sequencer counts clock cycles. search_cutoff is missed at typical and slow_cold, where the search
ends two codes above the one nearest 50 MHz, and search_in_range is missed at slow_hot and fast_hot,
where code 7 gives about 50 MHz but the window check reads the part too slow.

The trials show where the time goes. Copies of the typical and slow_hot search decks were run by
hand with above_lo, inject and the ref pins saved (build/diag_typical, build/diag_slow_hot). The
sample falls 7.28 ns after inject crosses mid-supply. The table gives the time from that crossing to
the crossing of above_lo in the rising trials.

| Trial | Reference (uA) | typical, code: delay (ns) | slow_hot, code: delay (ns) |
|---|---|---|---|
| 1, search | 11.25 | 4: 7.96 | 4: 10.50 |
| 2, search | 11.25 | 6: 7.30 | 6: 9.84 |
| 3, search | 11.25 | 7: 6.96 | 7: 9.47 |
| 7, fast limit | 11.75 | 6: 7.49 | 7: 9.57 |
| 9, slow limit | 9.75 | 6: 6.57 | 7: 8.44 |

At typical the part at code 4 (51.8 MHz) crosses the search level 0.68 ns after the sample, and
each 0.1 ns at that instant is 1.7% of cutoff, so the search reads it about 12% slower than it is and
ends two codes high. The falling trials end at code 5, the mean of the two codes rounds up to 6,
and the window check, which is late by the same amount, passes the part at 59.7 MHz. At slow_hot even code 7 crosses the slow-limit level
1.16 ns after the sample, so the part reads too slow at 50.4 MHz. The references assume the
filter's ideal step and a 1.33 ns comparator. The transistor filter with the comparator is later
than that by about 0.7 ns at typical and by more at the hot corners, where the comparator's ramp
delay is near 2 ns (window-speed and ramp_delay on the pending list). Splitting the delay between
the filter's excess phase and the comparator needs the test current itself, which these decks do
not probe.

### Reference levels set on the transistor filter
The first codes were the ideal step's current at the instant that the comparator's 1.33 ns leaves.
The measured 0.68 ns of extra delay at typical was put into the levels instead: with 2.01 ns from
the step to above_lo, the sample sees the current 5.27 ns after the step, where an ideal part at
51.5 MHz reads 9.81 uA (code 39). The window check then needs its own margin, because the delay
moves by about 0.9 ns over the corners, which is about ±10% of what a level marks. Each try ran
the search bench at the corners named (`signoff sim signoff/banmira.toml search --corner C` on a
copy of the tree with the sequencer's defaults changed, build/s_C in that copy):

| Try | Rising codes: search, fast, slow | Cutoffs that they mark at typical (MHz) | Result |
|---|---|---|---|
| 1 | 45, 47, 39 | 51.5, 55, 45 with a 1.33 ns delay | cutoff 59.7 and 59.1 MHz at typical and slow_cold, out of range at slow_hot and fast_hot |
| 2 | 39, 42, 34 | 51.5, 55, 45 with 2.01 ns | cutoff 48.1 to 54.6 MHz at every corner, out of range at slow_hot and fast_hot |
| 3 | 39, 44, 32 | 51.5, 57.5, 43 | out of range at slow_hot only |
| 4 | 39, 44, 30 | 51.5, 57.5, 41 | out of range at slow_hot (run there alone) |
| 5 | 39, 44, 28 | 51.5, 57.5, 39 | every row met at every corner |

The sequencer's defaults are now 39, 44 and 28 (falling 25, 20 and 36), and the RTL bench takes
2.01 ns and limits of 57.5 and 39 MHz to match. The window check therefore screens a part only where
it lies outside about 39 to 57.5 MHz at typical, and the limits move with the comparator's delay at
the other corners (at slow_hot the slow limit sits near 48 MHz). A screen at exactly 45 and 55 MHz
needs a comparator whose delay does not spread (ramp_delay on the pending list). With these codes
(`signoff sim signoff/banmira.toml search --corner C --out build/s_C` on this tree):

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| code found | 3 | 6 | 7 | 7 | 0 |
| -3 dB frequency at that code (MHz) | 48.12 | 54.64 | 50.44 | 49.57 | 51.46 |
| in_range | 1 | 1 | 1 | 1 | 1 |
| search time (ns) | 1572.7 | 1572.7 | 1572.7 | 1572.8 | 1572.7 |
| verdict_pass | 1 | 1 | 1 | 1 | 1 |

The search now centres the typical part from code 3 (pins) to code 3, 48.1 MHz, because code 4 at
51.8 MHz lies just above the 51.5 MHz threshold. slow_cold ends highest (54.6 MHz, 0.4 MHz inside
the row), because its comparator is 0.5 ns slower than at typical.

### The search on mismatch samples
The search bench ran once on the 40 fixed-seed samples of the mismatch run at slow_cold, outside CI
(`signoff sim -j 5 signoff/banmira.toml search --corner slow_cold --samples 40 --out
build/search_mm`), beside the mismatch bench on the same samples (`signoff sim -j 2
signoff/banmira.toml mismatch --corner slow_cold --samples 40 --out build/mismatch_mm`), both on the
extracted core. Both runs give sample k the same seed and the same top-level instance, and the 100
kHz gain of the search's AC run follows the mismatch bench's gain error from sample to sample
(correlation 0.993, 0.02 dB apart on average), so each row below is one part. The table is sorted
by offset.

| Sample | offset (uA) | gain error (dB) | code found | cutoff at that code (MHz) |
|---|---|---|---|---|
| 40 | -1.54 | +0.039 | 6 | 53.8 |
| 22 | -1.45 | -0.095 | 6 | 54.1 |
| 3 | -1.40 | +0.049 | 6 | 53.7 |
| 16 | -0.95 | -0.145 | 6 | 54.1 |
| 13 | -0.89 | -0.109 | 6 | 54.0 |
| 9 | -0.83 | -0.054 | 6 | 53.8 |
| 10 | -0.74 | -0.083 | 6 | 54.1 |
| 14 | -0.68 | -0.118 | 6 | 54.4 |
| 33 | -0.67 | -0.104 | 6 | 54.1 |
| 5 | -0.65 | -0.166 | 6 | 54.2 |
| 18 | -0.59 | -0.006 | 6 | 54.0 |
| 24 | -0.58 | -0.077 | 7 | 59.1 |
| 37 | -0.55 | -0.122 | 6 | 54.6 |
| 31 | -0.53 | -0.062 | 7 | 58.4 |
| 20 | -0.51 | -0.127 | 7 | 59.0 |
| 2 | -0.51 | -0.064 | 7 | 58.3 |
| 23 | -0.50 | -0.181 | 6 | 54.9 |
| 39 | -0.48 | -0.095 | 6 | 54.2 |
| 35 | -0.46 | -0.140 | 6 | 54.3 |
| 38 | -0.43 | -0.166 | 6 | 54.5 |
| 7 | -0.42 | -0.051 | 6 | 54.4 |
| 6 | -0.41 | -0.087 | 7 | 59.0 |
| 21 | -0.41 | -0.077 | 7 | 58.4 |
| 29 | -0.34 | -0.059 | 6 | 54.4 |
| 11 | -0.32 | -0.091 | 7 | 58.6 |
| 28 | -0.20 | -0.054 | 6 | 54.0 |
| 34 | -0.16 | -0.036 | 6 | 54.0 |
| 32 | -0.16 | -0.061 | 6 | 54.4 |
| 30 | -0.14 | -0.035 | 6 | 53.6 |
| 4 | +0.11 | -0.133 | 6 | 54.4 |
| 36 | +0.17 | -0.133 | 7 | 58.6 |
| 17 | +0.18 | -0.088 | 6 | 54.5 |
| 27 | +0.28 | -0.195 | 6 | 54.8 |
| 1 | +0.36 | -0.094 | 6 | 54.6 |
| 19 | +0.71 | -0.045 | 6 | 54.6 |
| 12 | +0.74 | -0.142 | 6 | 55.3 |
| 8 | +0.80 | -0.169 | 6 | 54.9 |
| 26 | +1.21 | -0.269 | 6 | 55.1 |
| 25 | +1.26 | -0.192 | 6 | 55.4 |
| 15 | +1.75 | -0.205 | 5 | 51.3 |

Every sample reads in range and passes the test. The code found is 5 in one sample, 6 in 31 and 7 in
eight, and the cutoff at that code is 55.1 MHz on average with a sigma of 1.9 MHz (51.3 to
59.1 MHz). Eleven samples end above 55 MHz. The offsets of this run (-1.54 to +1.75 uA) do not move
the result, because the correlation of offset and searched cutoff is -0.07. The two-code mean
works inside this range, as the offset finding above predicts for offsets below about 2 uA. What
moves the searched cutoff is the comparator's delay at slow_cold, which puts the nominal corner at
54.6 MHz, and the half trim step around it. This is the search-window item on the pending list.

### Circuit fault of the search
The planted fault (`tests/faults/int1_mim_side_doubled.patch`) gives integrator 1's MIM twice its
side in the schematic and the drawn core. The search then ends at code 7 with in_range low and the
test failing at every corner, with cutoffs of 21.2 (typical), 18.8 (slow_cold), 16.4 (slow_hot),
16.7 (fast_hot) and 27.2 MHz (fast_cold). These come from the fault's own runs in `signoff run
signoff/banmira.toml --only faults -j 2` on a copy of commit 13f0b04 that lists this fault alone
(build/faultrun). A MIM given its area as its side (310.46 um for 17.62 um) puts the cutoff near 0.3 MHz. On the tree
before the 40-cycle settling (build/fault_310.46, typical) that part read in range at code 4, and
only the test failed it. A rising trial then reads slow and a falling trial fast, because the output
never reaches either reference, and the window check needs both edges to agree. The fault check
therefore uses the doubled side, which leaves a working filter at a cutoff the trim cannot reach.

## Search on held levels
The first search (Cutoff search, above) timed the test current's crossing of a DAC level with the
window comparator, so the comparator's delay sat inside every trial. The search now decides on
currents that a new block, the freeze, holds at a clock edge. Each trial launches the 16 uA step at
edge E and freezes the test current at the next rising edge S = E + 5 ns, and the held current is
then compared with a level at leisure. Before the trials the sequencer measures the baseline i0
(inject low) and the settled step i1 (inject high for 8 cycles) through the same freeze by
successive approximation, and every level is a fixed fraction of the step above the baseline:

    L = round(i0 + r (i1 - i0))

Offset and gain drop out, because the levels are measured on the part itself, and the comparator's
delay drops out, because the current no longer moves while it decides. The window check at the code
found uses the fractions for 45 and 55 MHz in the same way, so it marks those limits and not the
guard-banded ones of the first search.

### Level DAC and the low reference
The DAC that the first search put on the window's low reference is now an 8-bit level DAC of its own
(ilevel, 0.125 uA a code, 0 to 31.875 uA). It sources into the freeze's comparison node through its
own cascodes and switches and through no mirror gate. The window's low reference is five fixed
units again (10 uA), so the test window and its rows are as they were before the DAC. Every bit runs
at every code, into ilevel when its pin is high and into vss when it is low, so vbt and vbtc see
the same load at every code.

| Bit | Weight (uA) | Unit W/L (um) | Cascode W/L (um) | Switch to ilevel, to vss (um) |
|---|---|---|---|---|
| 7 | 16 | 64/8 (eight array units) | 64/0.5 | 16, 4 |
| 6 | 8 | 32/8 | 32/0.5 | 8, 2 |
| 5 | 4 | 16/8 | 16/0.5 | 4, 1 |
| 4 | 2 | 8/8 (one array unit) | 8/0.5 | 2, 0.5 |
| 3 | 1 | 4/8 | 4/0.5 | 1, 0.5 |
| 2 | 0.5 | 4/16 | 2/0.5 | 0.5, 0.5 |
| 1 | 0.25 | 4/32 | 1/0.5 | 0.5, 0.5 |
| 0 | 0.125 | 4/64 | 0.5/0.5 | 0.5, 0.5 |

Bits 2 to 0 keep the array's 4 um finger and grow in length, because narrower fingers ran high
(narrow-width effect). The cascodes are four times the array's W/L on a line of their own (vblc,
62 to 76 mV above vbtc, with a 1 pF MIM to vdd), so that they stay saturated up to vdd - 0.4 V.

The sequencer measures in whole codes of 0.25 uA (DAC code 2D) and compares trials against 2L + 1,
so the half code (0.125 uA) sits on top of every trial level. A measurement by successive
approximation ends at floor(x) for a reading x in codes, and a trial then reads high where
x > L + 0.5. In the frame moved by half a code the measurements round and the trials compare
plainly, which is what the plan's "half a code added" asks for.

From `signoff sim signoff/banmira.toml block_bias --corner C` (schematic), with ilevel at 0.5 V:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| DNL over codes 0 to 255 (LSB), row at most 0.5 | 0.046 | 0.041 | 0.054 | 0.057 | 0.043 |
| INL, endpoint fit (LSB) | 0.043 | 0.038 | 0.051 | 0.053 | 0.039 |
| full scale, code 255 (uA) | 31.84 | 30.63 | 30.84 | 31.87 | 33.00 |
| full scale against istep, both in their units | 0.9989 | 0.9984 | 0.9993 | 0.9993 | 0.9984 |
| worst code at vdd - 0.4 V against 0.5 V (LSB) | 0.109 | 0.054 | 0.120 | 0.119 | 0.154 |
| settling to a quarter code, 0 to 255 and 127 to 128 (ns) | 2.35, 1.21 | 1.49, 0.90 | 2.11, 1.05 | 3.51, 1.66 | 2.54, 1.27 |
| ilevel capacitance at code 0 and 255 (fF) | 20, 71 | 21, 36 | 22, 67 | 21, 137 | 19, 79 |
| ilo, row 9.8 to 10.2 uA at typical | 9.998 | 9.623 | 9.679 | 10.003 | 10.367 |

A code step settles within one clock cycle at every corner, at slow_cold in 1.5 ns. bias_gen draws
0.256 mW at typical now, against 0.204 mW before, for the second step (16 uA), the DAC (31.9 uA)
and vblc (2 uA), less the 5.75 uA that the old DAC dumped. The added 1,600 um2 of gate on vbt
raises vbt by 29 uV through gate tunnelling, which moves istep by -3.9 nA and ihi by -5 nA.

Design failures of the level DAC:
- The first cascodes sat on vbtc at the array's density. At ilevel = vdd - 0.4 V a 32 uA code
  lost up to 42 nA (0.34 LSB) at slow_hot, because the unit needs 0.24 V and the cascode 0.17 V
  there. The cascodes are now four times as wide on vblc.
- With 16u/1u cascodes a full-scale step settled in 8.4 ns at typical, from the cascode's gate
  capacitance on its source node against its gm, and the step kicked vblc by 9 mV for tens of ns.
  The cascodes are now 8u/0.5u a unit (the same W/L), with the 1 pF MIM on vblc.
- A dump switch as wide as the ilevel switch sat 56 mV lower while off, because drain-induced
  barrier lowering acts on 0.5 V across it, so each bit that turned on first charged its switch
  node (2.94 ns at typical for 0 to 255). The dump switch is now a quarter as wide (2.35 ns).
- A full-scale step takes 3.51 ns at fast_hot. A 2 pF MIM on vblc gave 3.12 ns and a sixth-width
  dump switch 3.29 ns but 1.95 ns at slow_cold, and neither was kept, because the step settles
  inside the 5 ns cycle and the sequencer waits three.

### The second step and the high comparator
The test moved above_lo both ways on every good part, but above_hi never rose, so a stuck-low
above_hi passed. bias_gen now has a second 16 uA source of eight more array units (istep2), and
in_buf steers it into node X or a dump of its own with inject2, through the same buffer and
switches as the first step. The test raises inject2 at the settled check (E0 + 8) and requires
above_hi and above_lo high four cycles later, where the current is about 32 uA. A part at
-0.7 dB and -3 uA then reads about 26.5 uA and one at +0.7 dB and +3 uA about 37.7 uA, well clear
of 22 uA. Both steps fall there, and the gap and the second step follow as before, four cycles
later. From block_inbuf (`signoff sim` of that bench at each corner through a configuration that
lists it, schematic), each step reaches node A at 14.93 (slow_hot) to 16.29 uA (fast_cold) and
both together at 28.24 to 32.54 uA. At slow_hot with both steps on, the bench's stand-in diode at
node A lifts the node to 0.79 V and in_buf's return cascode loses 2.2 uA. That is the stand-in's
limit, and in the filter the test reads above 22 uA there (testmode at every corner).

The planted fault `tests/faults/above_hi_stuck_low.patch` puts the source of above_hi's output PMOS
on vss, so the inverter only pulls low. testmode, whose row test_mode the fault aims at, then fails
the good part at the high check at every corner. block_window sees it too (window_above_high), but
with the freeze's position on out_mirror a block_window run costs about 2 CPU-minutes against
about 1 for testmode, so testmode is the shorter bench. The fault first voided the whole
block_window run, because the decision-time measure waited for a rise of above_hi that never came.
That measure now forces the output high at 34 ns, so a comparator that never decides reads about
9 ns and the window figures of the run still stand.

### Sequencer
A search runs in this order, counted in edges from the one that raises freeze_en (A), which comes
two edges after the synchroniser's first flop takes the rising search pin:

| Step | Edges |
|---|---|
| first hold, the baseline frozen | A + 12 |
| baseline, seven bits at six edges a bit | A + 18 to A + 54; inject rises at A + 54 |
| settled step, frozen after 8 cycles, seven bits | hold at A + 62, last bit at A + 104 |
| range check, out-of-range parts fail here | A + 105 |
| level arithmetic, eight multiply steps and the rounding | A + 106 to A + 114 |
| three search trials, 16 edges each | A + 115, 131 and 147 |
| window check, fast limit and slow limit | A + 163 and A + 179 |
| search_done, and in range the test starts | A + 195 |
| test verdict | A + 228 |

A check runs the same steps without the three search trials, at the pins' code, and gives its
verdict at A + 180. The whole search with the test takes 1152.8 ns from the rise of search (search
bench, every in-range corner), against the 2 us row. A trial sets its trim code and level at its first edge, waits 8
cycles, raises inject at E = edge 8 and hold at S = edge 10, and reads above_level four cycles after
S, through the two-flop synchroniser. inject, inject2 and hold come from flops that depend on the
phase and the count alone, so each drives its pin and nothing else.

Design failures of the sequencer:
- The first level arithmetic built three 15-bit products MSB first and rounded each level in a
  register of its own, 160 flops and 1396 cells. Each level is now built LSB first, one bit of r a
  cycle, in an 8-bit register that starts at 128 and halves after each add. That rounds for free,
  and the sequencer has 118 flops and 1182 cells at the same cycle count.
- Every part of the RTL bench first had a step of exactly 64 codes, so every r (i1 - i0) / 256
  rounded down anyway, and a level that truncated passed with no failure. Parts with steps of 59 to
  68 codes now catch truncation in each of the three levels (18, 157 and 118 failures).
- Written as ordinary registers, the hold flop also fed two gates inside the logic, and the flow's
  hold repair put a delay cell on inject but not on hold, so their launches differed by a whole
  delay cell. inject, inject2 and hold now follow from the phase and the count alone, and the SDC
  checks no hold time on those three outputs, which nothing downstream captures. In the routed
  design each is an sg13g2_dfrbpq_1 driving only its port buffer, and inject reaches its pin 26 ps
  after hold at the slow corner and 13 ps after it at the fast one.
- The bench's stand-in freeze stored its held code in one always block and compared it in another,
  both on hold's rising edge, so the first bit used the previous held code, the baseline read 64
  instead of 31 and the search failed its range check. The comparison is now also sensitive to the
  held code.
- A 4 uA pedestal with whole-uA offsets put the bench's baseline exactly on a code boundary, decided
  by floating-point rounding. The bench's pedestal is 4.06 uA.

### The freeze
The freeze (`ip/freeze.spice`) is a switched-current memory. out_mirror steers the output branch
into fz_in while freeze_en is high, as test_en steers it into the window comparator, so the freeze
takes the net test current i. A wide PMOS common-gate device (16u/0.13u, its gate from a replica
off a vdd divider) passes J + i into an NMOS memory diode (4u/0.5u behind a vbnc cascode), where J
is one cascoded vbp unit (12.5 uA). The common gate keeps fz_in near 0.55 vdd, inside the output
branch's band, for test currents of -6 to +30 uA. An 8 um NMOS switch joins the diode's gate to the
held node, which carries a 108 fF MIM and a half-charge dummy, and a copy of the diode with the
same cascode sinks J + i from the comparison node. At the comparison node two thirds of a vbp unit
(J - P, so the pedestal P is 3.8 to 4.1 uA) and the level DAC source current against the copy. A
shunt-feedback inverter (62 kohm rppd, with clamps) holds that node near its trip point and three
inverters of the same length and P/N ratio, so at the same trip point, amplify the decision to
above_level. The hold input's first inverter is in_buf's inject inverter, so the flops that launch
inject and hold see the same load.

A current source or resistor for J was the first choice question. An rppd from vdd makes about a
fifth of the noise of a PMOS unit, but its current follows supply and resistor corner (half as much
again at fast_cold as at fast_hot), and the lag and the pedestal spread with it, so J and the fixed
source both come from vbp units now. The hold capacitor sets the frozen noise, gm times the square
root of kT/C, so a larger gm at the same capacitor raises the current noise instead of lowering
it, and the lag C/gm can only be cut by a smaller capacitor at the cost of noise. We hold the noise
row and accept the lag that it leaves.

From `signoff sim signoff/banmira.toml block_freeze --corner C` (schematic, build/bf5 on this tree):

| Figure | Row | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|---|
| instant from the hold flop's clock edge (ns) | -0.707 to -0.507 | -0.607 | -0.658 | -0.787 | -0.868 | -0.457 |
| frozen noise, one reading (uA rms) | at most 0.065 | 0.057 | 0.054 | 0.052 | 0.051 | 0.062 |
| comparison node's own noise (uA rms), no row | | 0.107 | 0.043 | 0.038 | 0.130 | 0.224 |
| droop over 200 ns of hold (uA) | at most 0.06 | 0.0015 | 0.0005 | 0.0007 | 0.0042 | 0.0197 |
| slowest decision at a quarter code (ns) | at most 19.5 | 8.2 | 15.9 | 15.4 | 9.5 | 8.1 |
| wrong reads four cycles after a level | 0 | 0 | 0 | 3 | 0 | 0 |
| pedestal P (uA) | | 3.87 | 3.79 | 3.83 | 4.14 | 3.89 |
| supply current (uA) | | 145 | 56 | 77 | 151 | 293 |

The instant is measured with the kit's own sg13g2_dfrbpq_1 as the hold flop, clocked by the bench
clock, on a test current that ramps at 2 uA/ns, less the freeze's own error on a flat current at
the same level (charge injection and the like, which cancel in the search). The flop alone takes
0.184 ns at typical and 0.131 to 0.284 ns over the corners. The frozen noise is the held copy's
current noise from `.noise` of the freeze in track mode with a noiseless test current, integrated
from 1 MHz to 20 GHz. Noise slower than about 1 us is common to the three readings of one decision.
The comparison node's own noise (fixed source, DAC and comparator) is printed apart and gets no
row, because the comparator averages it over its decision time. The three reads that fail at
slow_hot all belong to the bench's second instance, whose held current sits 2.2 uA above the
first's, and are still wrong 4 ns after the read, which points to that instance's threshold in the
bench rather than to the comparator's speed. It was not found. The decisions need four cycles
(COMPARE_CYCLES = 4); at three, slow_cold read six wrong.

The launch that the instant must track is inject's flop, in_buf's buffer, its steering switch and
the common-gate device into node A. `crossings/launch.sp` (the kit's flop, in_buf with node A held
at 0.45 V) gives the time from the clock edge to half the step at node A, at the five corners
(`signoff sim -j 3 crossings/search_runs.toml launch`, schematic):

| Corner | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| flop clock-to-Q into in_buf (ns) | 0.167 | 0.262 | 0.257 | 0.164 | 0.116 |
| launch, clock edge to half the step at node A (ns) | 0.373 | 0.423 | 0.576 | 0.442 | 0.261 |
| freeze instant (ns) | -0.607 | -0.658 | -0.787 | -0.868 | -0.457 |
| instant less launch, against typical (ns) | 0 | -0.10 | -0.38 | -0.33 | +0.26 |

The flop's own spread cancels between the two, but the freeze's lag and in_buf's path do not, and
the difference spreads by -0.38 to +0.26 ns. That is the largest term of the search budget below,
and the instant row and the search's window check at the hot corners stand on the pending list.

Design failures of the freeze:
- A folded flipped-voltage-follower input held fz_in independent of the current, but it rang with a
  Q near 2, and damping it needed about 10 uA in the follower, whose noise counts in full. The
  input is now a common gate into the memory diode, which gives two real poles.
- At 1.08 V the NMOS hold switch had 50 to 100 mV of gate drive over a memory gate at 0.45 to 0.55
  V at slow_cold, and the held node lagged 0.8 ns. A wider switch with a dummy and a wider diode
  took most of it back. A 12 um switch added lag at every other corner through its capacitance on
  the track node, so the switch is 8 um.
- At slow_cold the replica's sink sits at 0.04 to 0.2 V and leaves saturation. Tying the PMOS
  bodies to their sources helped, and about 80 mV of fz_in spread over the corners remains. At
  slow_cold fz_in reaches 0.637 V at +30 uA, 7 mV above vdd - 0.45 V.
- The copy ratio drifted by 10% over the range, about 1.9% of cutoff, until the diode got the same
  cascode as the copy. At fast_hot that cascode leaves saturation at low current (ratio 1.12 at
  -6 uA).
- The plan's 0.065 uA at 0.15 ns counts one kT/C. At 0.3 ns of lag the switch gave 0.094 uA, the
  diode 0.078, the common gate 0.075 and the hold inverter 0.030 (0.15 uA in all), and the frozen
  part came to about 0.06 uA only at about 0.7 ns of lag. Tries at a smaller hold capacitor
  (0.084 uA estimated at typical), a 2u/0.5u diode (lag unchanged near 0.8 ns) and two J units with
  a 2 um diode (0.094 uA at fast_cold, and a starved switch at slow_cold) are the three recorded
  attempts on the instant row.
- The first comparator's gain stages were 1 um long at about 1 uA and took about 17 ns to leave a
  rail on a 2 mV input, so after a far level the output kept its previous state. The stages now
  share the TIA's 0.25 um length and trip point. A smaller comparator (1.5/0.6 um) drew 114 uA
  instead of 145 uA at typical but read five wrong at slow_hot, and 2 um gain stages flipped wrongly
  for a moment after a far level.
- The dummy's gate sits at vdd through the hold, and its gate current charged the held node by
  44 nA in 200 ns at fast_cold. A MIM alone removed the droop but spread the hold pedestal over
  7 uA across corners, because the switch's charge follows vdd - Vt and the MIM's follows vdd. A
  2 um dummy with a small MIM from its gate leaves 20 nA of droop and a pedestal within -2.5 to
  +2.0 uA.
- With a constant J, the first rppd fixed source left the pedestal at 0.97 uA at fast_cold, so the
  fixed source is a vbp unit's share too.
- The first bench took the hold threshold by extrapolating the comparison node's offset through its
  1 MHz impedance, which was off by more than a quarter code, so part of the first cut's ten wrong
  reads were the bench's. It now reads the threshold from the held copy current.
- ngspice's per-device noise lists came out with names and values shifted, so the bench feeds one
  freeze from a noiseless source and compares it with one fed through the output branch.

### Fractions set on the typical transistor filter
The fractions come from `crossings/fractions.sp`, which runs the whole filter at typical in the
sequencer's order: the baseline frozen, the step frozen 8 cycles after inject rises, and a trial
step frozen S - E later, each edge 0.22 ns after its clock edge as the co-simulation launches it.
It reads the held copy current of the freeze and prints r = (held at S - held at baseline) /
(held settled - held at baseline) at every trim code, beside the trim bench's cutoffs from the same
run (`signoff sim crossings/search_runs.toml fractions trim --corner typical`). Each fraction is
interpolated in the logarithm of the cutoff between the two codes around its target and rounded to
1/256.

| S - E | r at 45, 51.7 and 55 MHz | R_SLOW, R_SEARCH, R_FAST | dr / d ln f |
|---|---|---|---|
| 5 ns (first freeze) | 0.301, 0.361, 0.390 | 77, 92, 100 | 0.47 |
| 5 ns | 0.262, 0.317, 0.344 | 67, 81, 88 | 0.44 |
| 10 ns (kept) | 0.831, 0.909, 0.940 | 213, 233, 241 | 0.51 |

The transistor filter trails an ideal one by about 1.7 to 1.9 ns at the freeze: the launch through
in_buf, the mirrors' excess phase and the freeze's own lag. At S - E = 5 ns the held step is then
at only 0.32 of its value, where each 0.1 ns of timing is about 3.4% of cutoff, twice the plan's
figure at 5 ns. At 10 ns the step is at 0.91, the ideal filter's 0.88 at 7.5 ns, and each 0.1 ns is
about 1.2% of cutoff. The plan's 7.5 ns needs hold from a falling clock edge, and the kit has no
falling-edge flop, so hold would come from an inverted clock and no longer match inject's flop. So
the sequencer freezes two cycles after the step (SAMPLE_CYCLES = 2), from flops of the same kind and
load. The RTL bench follows the fractions: it delays the held current by the lag at which an ideal
part at 51.7 MHz reads R_SEARCH (1.727 ns), and then an ideal part reads the fast limit at 55.00 MHz
and the slow one at 45.21 MHz.

### Search on transistors
The search bench runs as before (Search on transistors, above), now with the freeze and the level
DAC on transistors and a run of 1.4 us. From `signoff sim -j 5 signoff/banmira.toml search
--samples 0` (extracted core, three tries, each with the fractions set for it):

| Try | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| 5 ns, first freeze, typical only | code 5, 55.3 MHz, in range | | | | |
| 5 ns | code 4, 51.9, in | code 5, 50.5, in | code 7, 50.6, out | code 7, 49.7, out | code 0, 51.5, out |
| 10 ns (kept) | code 3, 48.2, in | code 5, 50.5, in | code 7, 50.6, in | code 7, 49.7, out | code 0, 51.5, out |

In the first try the comparator could not resolve a quarter code in three cycles, and a trial that
had tracked a baseline far below its level kept reading slow, so code 4 and code 5 both read slow.
The second freeze decides in four cycles. The searched cutoff then lies inside 45 to 55 MHz at every
corner, and the search and the test take 1152.8 ns (in range) from the rise of search, against
the 2 us row. The window check still reads good parts out of range at the hot and fast corners. The
fractions deck at each corner shows why: at about 50 MHz r reads 0.887 at typical, 0.876 at
slow_cold, 0.844 at slow_hot, 0.827 at fast_hot and 0.928 at fast_cold, so the hot corners read
about 0.055 low. That moves the 45 MHz mark to about 50.7 MHz at fast_hot, above the 49.7 MHz that
code 7 gives there, and at fast_cold the 55 MHz mark to about 53 MHz. The shift follows the freeze's
instant less the launch (-0.33, -0.38 and +0.26 ns at fast_hot, slow_hot and fast_cold), with a
share from Q (step overshoot 4.3% at the hot corners against 5.2% at typical and 5.9% at
fast_cold). search_in_range stands on the pending list with these figures. The planted MIM fault,
which search_in_range caught before, now aims at search_cutoff, because a fault must fail a row that
passes without it.

### The search on mismatch samples
The search bench ran on the 40 fixed-seed samples of the mismatch run at slow_cold, outside CI,
beside the mismatch bench on the same samples (`signoff sim -j 6 signoff/banmira.toml search
mismatch --corner slow_cold --samples 40`, `make search-runs`, extracted core). Sample k has the same seed
in both, so each row is one part. The table is sorted by offset.

| Sample | offset (uA) | gain error (dB) | code found | cutoff at that code (MHz) | in range, verdict |
|---|---|---|---|---|---|
| 34 | -1.41 | -0.022 | 6 | 54.2 | yes, PASS |
| 19 | -1.24 | -0.051 | 5 | 50.1 | yes, PASS |
| 6 | -1.09 | -0.042 | 6 | 54.2 | yes, PASS |
| 1 | -0.93 | -0.073 | 6 | 54.3 | yes, PASS |
| 16 | -0.85 | -0.127 | 5 | 50.4 | yes, PASS |
| 26 | -0.84 | -0.027 | 6 | 54.0 | yes, PASS |
| 36 | -0.56 | -0.159 | 6 | 54.7 | yes, PASS |
| 17 | -0.49 | -0.036 | 6 | 54.3 | yes, PASS |
| 14 | -0.39 | -0.105 | 5 | 50.9 | yes, PASS |
| 28 | -0.37 | -0.128 | 6 | 54.5 | yes, PASS |
| 4 | -0.37 | -0.165 | 5 | 49.9 | yes, PASS |
| 31 | -0.24 | -0.123 | 6 | 54.2 | yes, PASS |
| 32 | -0.18 | -0.039 | 6 | 54.8 | yes, PASS |
| 22 | -0.18 | -0.117 | 6 | 54.3 | yes, PASS |
| 37 | -0.18 | -0.074 | 6 | 54.7 | yes, PASS |
| 30 | -0.15 | -0.173 | 5 | 50.5 | yes, PASS |
| 18 | -0.11 | -0.076 | 5 | 50.2 | yes, PASS |
| 27 | -0.09 | -0.126 | 5 | 50.8 | yes, PASS |
| 24 | -0.08 | -0.104 | 5 | 50.6 | yes, PASS |
| 20 | -0.04 | -0.185 | 5 | 50.9 | yes, PASS |
| 39 | -0.04 | -0.093 | 5 | 50.5 | yes, PASS |
| 35 | -0.03 | -0.092 | 6 | 54.5 | yes, PASS |
| 11 | +0.04 | -0.133 | 6 | 54.4 | yes, PASS |
| 7 | +0.04 | -0.122 | 6 | 54.1 | yes, PASS |
| 3 | +0.08 | +0.013 | 6 | 54.2 | yes, PASS |
| 40 | +0.12 | -0.148 | 5 | 50.9 | yes, PASS |
| 13 | +0.13 | -0.073 | 6 | 54.9 | yes, PASS |
| 38 | +0.17 | -0.093 | 5 | 50.3 | yes, PASS |
| 5 | +0.22 | -0.183 | 5 | 51.4 | yes, PASS |
| 2 | +0.25 | -0.201 | 6 | 54.7 | yes, PASS |
| 25 | +0.28 | -0.145 | 5 | 50.3 | yes, PASS |
| 9 | +0.49 | -0.075 | 6 | 54.4 | yes, PASS |
| 12 | +0.52 | -0.155 | 6 | 54.7 | yes, PASS |
| 15 | +0.59 | -0.203 | 5 | 51.0 | yes, PASS |
| 23 | +0.72 | -0.098 | 5 | 50.5 | yes, PASS |
| 8 | +0.76 | -0.158 | 6 | 54.9 | yes, PASS |
| 21 | +0.78 | -0.219 | 6 | 54.9 | yes, PASS |
| 29 | +0.83 | -0.205 | 6 | 54.9 | yes, PASS |
| 10 | +1.01 | -0.161 | 5 | 51.1 | yes, PASS |
| 33 | +1.34 | -0.163 | 6 | 55.1 | yes, PASS |

Every sample reads in range and passes. The code found is 5 in 17 samples and 6 in 23, and the
cutoff at that code is 52.9 MHz on average with a sigma of 2.0 MHz (49.9 to 55.1 MHz). One sample
(33, +1.34 uA) ends at 55.14 MHz, 0.3% above the window. The correlation of offset and searched
cutoff is +0.07, so the offset no longer moves the search: the first search's offset fault is
closed. What is left is the trim step. The nominal part at slow_cold sits at code 5 (50.5 MHz) just
under the level that the search marks at slow_cold, so a sample's own cutoff decides between code 5
and code 6 (54 to 55 MHz). The CI row on the first ten samples reads 49.9 to 54.9 MHz.

### What the window check marks
The check input runs the level measurements and the window check at the pins' code. The search-runs
configuration runs it at every code (`signoff sim -j 6 crossings/search_runs.toml check0 .. check7
--corner C`, extracted core), and the cutoffs come from the trim bench's runs of the same tree:

| Code | typical cutoff (MHz) | typical verdict | slow_cold cutoff (MHz) | slow_cold verdict |
|---|---|---|---|---|
| 0 | 40.79 | out | 36.89 | out |
| 1 | 42.91 | out | 38.85 | out |
| 2 | 45.52 | out | 41.27 | out |
| 3 | 48.21 | in, PASS | 43.80 | out |
| 4 | 51.91 | in, PASS | 47.27 | in, PASS |
| 5 | 55.36 | out | 50.54 | in, PASS |
| 6 | 59.81 | out | 54.79 | in, PASS |
| 7 | 64.47 | out | 59.26 | out |

Every verdict agrees with 45 to 55 MHz except within 3% of a limit: at typical code 2 (45.52 MHz,
1.2% above 45) reads out, and code 5 (55.36 MHz) reads out as it should. At slow_cold every code
agrees, code 6 at 54.79 MHz passing 0.4% under 55 MHz.

### Level settling at the comparison node
`crossings/level_dac.sp` steps the level code with the freeze holding about 16 uA of test current
and measures the DAC's current into the comparison node. At slow_cold (`signoff sim
crossings/search_runs.toml level_dac --corner slow_cold`, schematic) it settles to a quarter code in
5.3 ns (127 to 128), 10.9 ns (0 to 255), 4.1 ns (255 to 0) and 5.8 ns (0 to 128). Into a node held at
0.5 V the same steps take 0.9 to 1.5 ns (block_bias). The comparison node swings as the comparator
flips, and the DAC's switch and cascode nodes follow it, so a code change does not settle within
one cycle there. The sequencer reads four cycles after each level, where block_freeze's decisions
are right at slow_cold, and the item stands on the pending list.

### Tries at the corner shift of the fractions
The fractions deck at each corner, read at the same cutoff, shows the shift directly (r at 50 MHz is
0.8906 at typical). These tries were run on copies of the tree and none was kept:

| Try | What changed | slow_hot | fast_hot | slow_cold | fast_cold | Result |
|---|---|---|---|---|---|---|
| today | | -0.053 | -0.060 | -0.012 to -0.025 | +0.019 | |
| less gm and less C | memory and copy 1.5u/0.5u, hold capacitor about 49 fF | | | | | frozen noise 0.067 uA at fast_cold, over its row |
| a delayed hold edge with a larger hold capacitor | an rsil RC of 1 pF on the hold edge, hold capacitor 408 fF | -0.064 | -0.069 | | | worse, and typical r falls by 0.035 |
| a delayed hold edge alone | rsil 30 um on the hold edge | -0.021 | | | | typical r rises by 0.041, so the fractions no longer fit |
| a delayed hold edge and a delayed launch | hold rsil 156 um, an rppd RC of 81 um into a gate capacitor on in_buf's inject | +0.002 to +0.005 | -0.020 to -0.022 | -0.006 to -0.018 | -0.009 | r within about ±0.02 everywhere, but 8 wrong reads at slow_hot and 4 at fast_cold, and the freeze's instant moves by +2.5 ns at slow_hot |

The delayed hold edge and launch show that the shift is timing. An rsil RC on the hold edge grows
at the hot and wcs corners as the freeze's lag does, and an rppd RC on the launch hardly moves with
temperature, so the pair brings r within about ±0.02 at the four corners tried. The stronger
driver that the hold RC needs changed the switch's charge injection, and a level a quarter code
above the threshold then read below it on both bench instances. The first thing to try there is
the 0.5u/1u inverter on the switch again. That fix also moves the freeze's own instant far from its
row by design, because it delays both edges, so the instant row would have to judge the instant
less the launch.

### The model's core runs with the freeze
The model fits the core from runs among its real neighbours. With the freeze among them, the
operating point at fast_hot fell back to gmin stepping, and ngspice's note about it landed inside a
printed level, which the model's reader rightly refused (model_cutoff not measured at fast_hot). The
freeze is idle in normal mode, so the core's runs now hold fz_in and ilevel with sources instead and
leave out the load on above_level, which nothing drives there. The assembled filter's AC run keeps
the whole top level, the freeze included.

### Search error budget on held levels
The plan's budget at the instant kept (S - E = 10 ns, where the step of an ideal 51.7 MHz part is
at 0.909 after the transistor filter's lag and dr / d ln f is 0.51), worked with the bench figures:

| Term | Bench figure | Cutoff error |
|---|---|---|
| trim, the cutoff up to one step below the level | steps of 5.0 to 8.4% (trim bench, extracted core) | -5.0 to +3.4% |
| level resolution, i0, i1 and the level each within half a code | 57 to 64 codes a step (search bench runs) | ±1.6% |
| instant against the launch, both with the kit's flop | -0.38 to +0.26 ns about typical (block_freeze, launch deck) | -4.6 to +3.1%, a part of the row below |
| r at one cutoff over the corners, all timing and Q effects together | 0.060 below to 0.021 above typical (fractions deck at each corner) | -11.8 to +4.1% |
| frozen noise of three readings, 3 sigma | 0.062 uA at most (block_freeze) | ±3.9% |
| offset, gain, the comparator's delay, the DAC's settling | measured on the part, held, settled within a cycle | out of the decision |
| sum in quadrature about the mean, and worst case | | ±9.9%, -22.3 to +13.0% |

The corner shift of r is the term that misses, and it is the instant term of the plan grown by the
freeze's lag and in_buf's launch at the hot corners. The plan's budget allowed ±0.1 ns for the
instant and ±0.03 ns for the lag's spread, and the freeze and the launch spread by -0.38 to +0.26
ns together. Level resolution, noise, offset and gain are at or inside the plan's figures.

## Simulation time
The mismatch and testmode benches run the sequencer in co-simulation over 900 ns and 1.2 us, and
they were the longest transients of the sign-off run. Their `tran 20p TSTOP` lines gave no maximum
step, and ngspice then holds every step to TSTEP. A run took about 52,000 (mismatch) or 70,000
(testmode) time points. Both decks now give a maximum step of 500 ps (`tran 20p 900n 0 500p` and
`tran 20p 1.2u 0 500p`). The sources, the clock, the resets and starts, the saved vectors, the
measures and their windows are unchanged, and so is the wrdata line.

This is safe because every clock edge and every corner of the PWL sources is a breakpoint, and the
truncation error still sets the step through the filter's and the comparator's transitions. The
ceiling only acts in the quiet spans between clock edges. The mismatch figures are averages over
settled 30 ns windows and two levels at 880 ns, and they move by at most 4 udB (gain error) and
0.1 nA (offset). The early-check margin moves by up to 20 ps. The sequencer's input bridge sees the
clock cross vdd/2 only at the next accepted time point, which the longer steps shift by a few ps,
and inject and above_lo shift with it.

Ceilings of 100 ps and 300 ps were also tried on the typical testmode deck, run directly with
ngspice (build/speed_exp/tm_t100 and tm_t300). They took 49 s and 38 s of CPU time and moved the
margin by -12 and -30 ps. Above about 300 ps the ceiling saves little, because each 5 ns clock period
still takes about 70 time points, most of them in the short steps that follow its four breakpoints.
KLU (`.option klu`) gave no gain at 500 ps and warned of a singular matrix in the first step of the
operating point, and the decks keep the default solver. testmode.dat now holds 16,778 rows instead
of 69,990 at typical. The testmode plot drawn from it by `doc/plots.py` differs from the old one by
at most 0.12 of full scale in a single pixel (anti-aliasing).

The figures below come from `signoff sim signoff/banmira.toml testmode --corner CORNER` and
`signoff sim -j 1 signoff/banmira.toml mismatch --corner CORNER --samples N`, on the extracted core
with the other blocks as schematics. "Before" is the decks of commit f022f98, run through a copy of
the configuration that names them, and "after" is the decks of this change. The testmode runs are
build/speed_tm_old_typ and build/speed_tm_after_typ (typical), build/speed_tm_old_corners and
build/speed_tm_after_corners (slow_cold and fast_cold), and build/speed_tm_old_hot and
build/speed_tm_after_hot (slow_hot and fast_hot).

| testmode figure | Row | Corner | Before | After | Change |
|---|---|---|---|---|---|
| idle_pass, high_fail, low_fail, pass | 1 | all five | 1 | 1 | none |
| early_margin_ns | at least 2 ns | typical | 7.467 | 7.462 | -6 ps |
| early_margin_ns | at least 2 ns | slow_cold | 6.479 | 6.472 | -7 ps |
| early_margin_ns | at least 2 ns | fast_cold | 8.955 | 8.935 | -20 ps |
| early_margin_ns | at least 2 ns | slow_hot | 4.762 | 4.764 | +2 ps |
| early_margin_ns | at least 2 ns | fast_hot | 5.358 | 5.347 | -11 ps |

No move exceeds 0.3% of the margin above the 2 ns limit. The mismatch runs are
build/speed_mm_old_typ and build/speed_mm_after_typ (two samples at typical), and
build/speed_mm_old_sc and build/speed_mm_after_sc (three samples at slow_cold). passed and screen_ok
read 1 in every sample before and after.

| Sample | Corner | gain_err_db before | gain_err_db after | offset_ua before | offset_ua after |
|---|---|---|---|---|---|
| 1 | typical | -0.071384 | -0.071384 | -0.39914 | -0.39914 |
| 2 | typical | -0.022833 | -0.022837 | -0.21565 | -0.21565 |
| 1 | slow_cold | -0.108541 | -0.108541 | -0.46295 | -0.46295 |
| 2 | slow_cold | -0.053455 | -0.053455 | -0.33797 | -0.33797 |
| 3 | slow_cold | -0.148602 | -0.148602 | +0.25442 | +0.25442 |

CPU time is the user and system time of the whole `signoff sim` command from `/usr/bin/time`. Each
before run and its after run were made one after the other on this 8-core machine, with at most two
ngspice runs of this work at once and one thread each. The typical before runs were repeated
(build/speed_tm_old_typ2, build/speed_mm_old_typ2).

| Run | Before (s) | After (s) | After against before |
|---|---|---|---|
| testmode, typical | 117.3 (repeat 113.7) | 35.0 | 0.30 |
| testmode, slow_cold and fast_cold | 226.4 | 68.7 | 0.30 |
| testmode, slow_hot and fast_hot | 221.3 | 64.6 | 0.29 |
| mismatch, typical, 2 samples | 165.5 (repeat 160.3) | 45.5 | 0.28 |
| mismatch, slow_cold, 3 samples | 246.7 | 67.2 | 0.27 |

One mismatch sample takes 22 to 23 s of CPU time instead of 80 to 83 s, and one testmode corner 31
to 35 s instead of 110 to 117 s. The 40-sample run and the five testmode corners together come to
about 18 CPU-minutes on this machine instead of about 64.
