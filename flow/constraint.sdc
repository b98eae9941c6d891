current_design banmira_seq

set clock_period 5.0
set port_budget 1.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max $port_budget [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# start, search, check and the comparator flags are asynchronous and enter through
# two-flop synchronisers, so only their wire to the first flop is bounded and no hold
# is checked.
set asynchronous_inputs [get_ports {start search check above_lo above_hi above_level}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $port_budget
set_false_path -hold -from $asynchronous_inputs

# The trim pins are strapped before the test and never change during it, so their
# path through the trim multiplexer to the trim outputs is not timed.
set_input_delay -clock clk 0.0 [get_ports {trim_pins[*]}]
set_false_path -from [get_ports {trim_pins[*]}]

# inject, inject2 and hold reach the analog side, where no flop captures them, and the
# freeze instant is the difference of the inject and hold launches. Hold padding would
# only lengthen them, and unequally where the repair treats them apart, so none is checked.
set_false_path -hold -to [get_ports {inject inject2 hold}]
