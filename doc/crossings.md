# Banmira crossing runs

Sign-off runs every row at five corners. Here we ran each block's shortest bench once more at the
crossings that the specified ranges allow, to catch a block that only fails where two extremes meet.
The crossings are corners of their own in `crossings/crossings.toml`, which sits outside `signoff/`
so that CI never runs it. `make crossings` repeats every run below. The figures come from the runs of
2026-12-25 made with these commands:

    signoff sim -j 2 crossings/crossings.toml block_bias block_inbuf core_ac ac --out build/crossings
    signoff sim -j 1 crossings/crossings.toml block_window --out build/crossings
    signoff sim -j 2 crossings/crossings.toml stack --schematic --out build/crossings_stack

These runs predate the capacitor trim, under which I_U no longer follows the code. The headroom
deck at codes 0 and 7 on the capacitor trim, including the crossings fast_hot_code0 and
fast_hot_code7, is reported in the design notes (section Trim).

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

The trim code and the injected step reach the whole-filter ac bench (trim only) and the headroom
deck (both). block_bias runs codes 0, 4 and 7 on its own, and block_inbuf and block_window set their
own inputs, so their last two columns repeat slow_cold.

## bias_gen (block_bias)

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| I_U, code 4 (uA) | 24 | 25 | 25.8 | 24 | 24.1 | 25.9 | 24 | 24 |
| I_U, code 0 (uA) | 12.7 | 13.2 | 13.6 | 12.7 | 12.8 | 13.7 | 12.7 | 12.7 |
| I_U, code 7 (uA) | 32.3 | 33.7 | 34.9 | 32.3 | 32.5 | 35.1 | 32.3 | 32.3 |
| step (uA) | 15.4 | 16 | 16.5 | 15.4 | 15.5 | 16.6 | 15.4 | 15.4 |
| low reference (uA) | 9.62 | 10 | 10.3 | 9.62 | 9.68 | 10.4 | 9.62 | 9.62 |
| high reference (uA) | 21.2 | 22 | 22.6 | 21.2 | 21.3 | 22.8 | 21.2 | 21.2 |
| vbnc (V) | 0.731 | 0.71 | 0.724 | 0.712 | 0.766 | 0.671 | 0.731 | 0.731 |

## in_buf (block_inbuf)

The node-A load is a stand-in integrator diode (6/1 um with its 4 kohm source resistor and 0.7 pF).

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| current gain | 0.9797 | 0.9797 | 0.9811 | 0.981 | 0.9789 | 0.982 | 0.9797 | 0.9797 |
| input impedance, 1 MHz (kohm) | 0.8489 | 1.265 | 1.261 | 0.8226 | 1.187 | 0.8361 | 0.8489 | 0.8489 |
| pole (MHz) | 911.9 | 777.4 | 794.7 | 903.3 | 735.7 | 976 | 911.9 | 911.9 |
| step into node A (uA) | 15.03 | 15.65 | 16.15 | 15.08 | 15.07 | 16.28 | 15.03 | 15.03 |

## Core alone (core_ac, extracted)

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| core -3 dB (MHz) | 46.71 | 40.91 | 41.31 | 61.11 | 52.04 | 48.54 | 46.71 | 46.71 |
| core DC ratio | 1.001 | 0.9859 | 0.9851 | 1.002 | 0.9994 | 1 | 1.001 | 1.001 |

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

| Figure | slow_cold | fast_hot_low | fast_hot_high | slow_cold_bcs | slow_hot_bcs | fast_cold_wcs | slow_cold_code0 | slow_cold_code7 |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency (MHz) | 47.1 | 40.09 | 40.87 | 61.73 | 52.06 | 49.62 | 39.21 | 48.62 |
| DC gain (dB) | -0.09068 | -0.2358 | -0.2371 | -0.07679 | -0.1119 | -0.08356 | -0.09131 | -0.2129 |
| shape error (dB) | 0.3266 | 0.1614 | 0.03257 | 0.2883 | 0.2383 | 0.2443 | 0.07149 | 0.7778 |
| gain at 8 f3db (dB) | -35.44 | -35.2 | -35.36 | -36.74 | -36.7 | -36.01 | -36.73 | -34.03 |
| input impedance (kohm) | 0.7078 | 0.9899 | 0.9684 | 0.6934 | 0.9695 | 0.6787 | 1.093 | 0.5869 |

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
measure is met there: the cutoff runs from 39.2 MHz (slow_cold, code 0) to 61.7 MHz (slow_cold with
best-case passives), the shape error stays under 0.8 dB, the gain at eight times the cutoff under
-34 dB, and the window reads correctly on both sides of both thresholds. No block had to be mended
for a crossing after the repairs of this cut.

Two findings are not met and stay on the pending list. At ff and 85 C, at either supply, the
integrator cascodes sit up to 127 mV inside vdss (stack-headroom), which the DC gain row there
survives at -0.24 dB. The trim moves the cutoff by only -17% and +3% at slow_cold (trim-range).
The sink of bias_gen's vbpc leg also sits 58 to 162 mV inside vdss wherever vbpc is low, while the
PMOS units that vbpc biases clear vdss at every crossing with code 4.
