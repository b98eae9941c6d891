# Comparator delay on a ramp, attempt 2

With the rppd halved as in attempt 1, the replica inverter on low_out was doubled. The delay read
1.87 ns rising and 1.92 ns falling at slow_hot (block_window, schematic), slower than attempt 1,
because low_out then drives twice the gate. Not kept.
