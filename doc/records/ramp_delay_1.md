# Comparator delay on a ramp, attempt 1

The low-side shunt-feedback rppd of out_mirror's comparator was halved to 64 um. On the schematic
(block_window) the delay on a 2 uA/ns ramp read 1.79 ns rising and 1.84 ns falling at slow_hot,
1.16 ns at typical and 0.90 ns at fast_cold. The spread stayed 0.9 ns, and the shunt loop's ring at
fast_cold rose to 5.4%. Not kept.
