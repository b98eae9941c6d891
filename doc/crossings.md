# Banmira crossing runs

Sign-off runs every row at five corners. Here we ran each block's shortest bench once more at the
crossings that the specified ranges allow, to catch a block that only fails where two extremes meet.
The crossings are corners of their own in `crossings/crossings.toml`, which sits outside `signoff/`
so that CI never runs it. `make crossings` repeats every run below. The blocks that the capacitor
trim and the reference DAC changed (bias_gen and the core) were run again on 2026-12-26 with

    signoff sim -j 3 crossings/crossings.toml block_bias core_ac ac --out build/crossings

and their tables below come from that run. in_buf and out_mirror did not change, and their tables
and the headroom deck's come from the runs of 2026-12-25, made before the capacitor trim with

    signoff sim -j 2 crossings/crossings.toml block_bias block_inbuf core_ac ac --out build/crossings
    signoff sim -j 1 crossings/crossings.toml block_window --out build/crossings
    signoff sim -j 2 crossings/crossings.toml stack --schematic --out build/crossings_stack

The headroom deck at codes 0 and 7 on the capacitor trim, including the crossings fast_hot_code0
and fast_hot_code7, is reported in the design notes (section Trim).

The benches that include the core (core_ac, ac) simulate its extracted layout. The headroom deck
probes devices inside the core, which the extracted netlist does not keep, so it runs on the
schematic core. The other blocks have no layout and are schematic everywhere.

| Crossing | Process | Supply (V) | Temperature (C) | Passives | Trim code |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 | -20 | wcs | 4 |
| fast_hot_low | ff | 1.08 | 85 | wcs | 4 |
| fast_hot_high | ff | 1.32 | 85 | wcs | 4 |
| slow_cold_bcs | ss | 1.08 | -20 | bcs | 4 |
| slow_hot_bcs | ss | 1.08 | 85 | bcs | 4 |
| fast_cold_wcs | ff | 1.32 | -20 | wcs | 4 |
| slow_cold_code0 | ss | 1.08 | -20 | wcs | 0, step injected |
| slow_cold_code7 | ss | 1.08 | -20 | wcs | 7, step injected |
| fast_hot_code0 | ff | 1.08 | 85 | wcs | 0, step injected |
| fast_hot_code7 | ff | 1.08 | 85 | wcs | 7, step injected |

The trim code and the injected step reach the whole-filter ac bench (trim only) and the headroom
deck (both). block_bias, core_ac, block_inbuf and block_window set their own inputs, so their code
columns repeat the crossing without the code. The tables of the older runs have no fast_hot code
columns.

## bias_gen (block_bias)

The unit current no longer follows the code, and block_bias reads the low reference DAC at
several codes.

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 | fast_hot_code0 | fast_hot_code7 |
|---|---|---|---|---|---|---|---|---|---|---|
| I_U, every code (uA) | 24.0 | 25.0 | 25.8 | 24.0 | 24.2 | 26.0 | 24.0 | 24.0 | 25.0 | 25.0 |
| step (uA) | 15.4 | 16.0 | 16.5 | 15.4 | 15.5 | 16.6 | 15.4 | 15.4 | 16.0 | 16.0 |
| low reference, DAC code 40 (uA) | 9.62 | 10.01 | 10.29 | 9.62 | 9.68 | 10.37 | 9.62 | 9.62 | 10.01 | 10.01 |
| low reference, codes 19 and 45 (uA) | 4.57, 10.82 | 4.75, 11.26 | 4.89, 11.58 | 4.57, 10.82 | 4.59, 10.89 | 4.92, 11.67 | 4.57, 10.82 | 4.57, 10.82 | 4.75, 11.26 | 4.75, 11.26 |
| DAC largest step error (LSB) | 0.009 | 0.013 | 0.014 | 0.009 | 0.013 | 0.009 | 0.009 | 0.009 | 0.013 | 0.013 |
| high reference (uA) | 21.2 | 22.0 | 22.6 | 21.2 | 21.3 | 22.8 | 21.2 | 21.2 | 22.0 | 22.0 |
| vbnc (V) | 0.732 | 0.711 | 0.724 | 0.713 | 0.767 | 0.672 | 0.732 | 0.732 | 0.711 | 0.711 |

## in_buf (block_inbuf)

The node-A load is a stand-in integrator diode (6/1 um with its 4 kohm source resistor and 0.7 pF).

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| current gain | 0.9797 | 0.9797 | 0.9811 | 0.981 | 0.9789 | 0.982 | 0.9797 | 0.9797 |
| input impedance, 1 MHz (kohm) | 0.8489 | 1.265 | 1.261 | 0.8226 | 1.187 | 0.8361 | 0.8489 | 0.8489 |
| pole (MHz) | 911.9 | 777.4 | 794.7 | 903.3 | 735.7 | 976 | 911.9 | 911.9 |
| step into node A (uA) | 15.03 | 15.65 | 16.15 | 15.08 | 15.07 | 16.28 | 15.03 | 15.03 |

## Core alone (core_ac, extracted)

core_ac drives the segment selects at code 4 itself, so its code-0 and code-7 columns repeat
slow_cold and fast_hot_low.

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 | fast_hot_code0 | fast_hot_code7 |
|---|---|---|---|---|---|---|---|---|---|---|
| core -3 dB (MHz) | 46.77 | 40.99 | 41.42 | 60.91 | 51.88 | 48.67 | 46.77 | 46.77 | 40.99 | 40.99 |
| core DC ratio | 1.0007 | 0.9856 | 0.9848 | 1.0024 | 0.9994 | 1.0000 | 1.0007 | 1.0007 | 0.9856 | 0.9856 |

## out_mirror and the window comparator (block_window)

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| above_lo at 9 uA | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| above_lo at 11 uA | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| above_hi at 21 uA | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| above_hi at 23 uA | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| decision, 0.5 uA above 10 uA (ns) | 3.2 | 2.64 | 2.04 | 2.93 | 3.41 | 1.75 | 3.2 | 3.2 |
| follower loop ring (%) | 0.0779 | 1.73 | 4.31 | 0.0633 | 0.0516 | 4 | 0.0779 | 0.0779 |
| shunt loop ring (%) | 2.04 | 1.41 | 2.49 | 2.3 | 1.06 | 0.467 | 2.04 | 2.04 |
| comparator current (uA) | 52 | 115 | 193 | 53.1 | 66.8 | 193 | 52 | 52 |

## Whole filter (ac, extracted core)

The last four columns run the whole filter at trim codes 0 and 7.

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 | fast_hot_code0 | fast_hot_code7 |
|---|---|---|---|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 47.17 | 40.17 | 40.98 | 61.57 | 51.91 | 49.78 | 36.84 | 59.11 | 31.75 | 49.58 |
| DC gain (dB) | -0.091 | -0.238 | -0.239 | -0.077 | -0.112 | -0.084 | -0.091 | -0.091 | -0.236 | -0.240 |
| shape error (dB) | 0.358 | 0.187 | 0.047 | 0.251 | 0.203 | 0.264 | 0.673 | 0.084 | 0.535 | 0.185 |
| gain at 8 f3db (dB) | -35.26 | -35.05 | -35.24 | -36.52 | -36.48 | -35.86 | -34.79 | -35.87 | -34.72 | -35.40 |
| input impedance (kohm) | 0.706 | 0.988 | 0.967 | 0.692 | 0.968 | 0.677 | 0.706 | 0.706 | 0.989 | 0.988 |

## Headroom (stack deck, schematic core, -10 uA at the input)

Each figure is Vds less PSP's vdss. The last row lists every device inside vdss at that crossing.

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| node X (V) | 0.21 | 0.294 | 0.299 | 0.209 | 0.293 | 0.216 | 0.17 | 0.252 |
| node A (V) | 0.538 | 0.418 | 0.426 | 0.521 | 0.485 | 0.463 | 0.512 | 0.667 |
| node B (V) | 0.624 | 0.512 | 0.518 | 0.598 | 0.574 | 0.543 | 0.455 | 0.626 |
| node F (V) | 0.522 | 0.662 | 0.901 | 0.522 | 0.565 | 0.853 | 0.586 | 0.521 |
| least Vds - vdss (mV) | -58 | -125 | -127 | -58 | -162 | -0 | -31 | -129 |
| devices inside vdss (mV) | v_vbpc_sink -58, f_int2_copy -22, o_output_copy -21, b_int2_diode -17 | a_int1_diode_cascode -125, v_vbpc_sink -92, f_feedback_diode_cascode -71, b_int1_copy_cascode -48, b_int2_diode_cascode -36, x_to_a_common_gate -21, o_output_cascode -4 | a_int1_diode_cascode -127, f_feedback_diode_cascode -98, b_int1_copy_cascode -53, b_int2_diode_cascode -41, x_to_a_common_gate -17, o_output_cascode -15 | v_vbpc_sink -58, f_int2_copy -14, o_output_copy -14, b_int2_diode -11 | v_vbpc_sink -162, a_int1_diode_cascode -38 | o_output_copy -0 | b_int1_copy -31, a_int1_diode -29 | v_vbpc_sink -129, a_feedback_copy_cascode -11, a_return_cascode -9 |

## What the crossings showed

Every block keeps working at every crossing, and every row of the specification that these benches
measure is met there at code 4: the cutoff runs from 40.2 MHz (fast_hot_low) to 61.6 MHz (slow_cold
with best-case passives), the shape error stays under 0.7 dB at every code run, the gain at eight
times the cutoff under -34.7 dB, and the window reads correctly on both sides of both thresholds.
The capacitor trim spans 36.8 to 59.1 MHz at slow_cold and 31.8 to 49.6 MHz at fast_hot, and the
reference DAC keeps its step error under 0.015 LSB at every crossing. No block had to be mended for
a crossing.

One finding is not met and stays on the pending list. At ff and 85 C, at either supply, the
integrator cascodes sit up to 127 mV inside vdss (stack-headroom), which the DC gain row there
survives at -0.24 dB. The sink of bias_gen's vbpc leg also sits 58 to 162 mV inside vdss wherever
vbpc is low, while the PMOS units that vbpc biases clear vdss at every crossing with code 4. These
headroom figures come from the older runs, before the capacitor trim. The trim leaves the operating
point alone, which the headroom deck at codes 0 and 7 shows (design notes, section Trim).
