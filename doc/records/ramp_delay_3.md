# Comparator delay on a ramp, attempt 3

The rppd was quartered to 32 um. The delay read 1.81 ns rising and 1.85 ns falling at slow_hot
(block_window, schematic), no gain over 64 um, so the resistor is not the limit. A skewed first
buffer saved 0.1 ns rising and lost it falling. The first 0.45 ns is set by comp_in's capacitance
against the feed follower's gm, and every later stage runs on a few uA, so each slows with gm at
slow_hot. A delay that does not spread needs a faster front end at a higher current. Not kept.
