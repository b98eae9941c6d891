# One corner of the routed sequencer in OpenSTA, with the flow's extracted parasitics
foreach name {SEQ_CORNER SEQ_LIBS SEQ_ODB SEQ_SPEF SEQ_SDC_FILE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: $name is not set"
        exit 1
    }
}

foreach library $::env(SEQ_LIBS) {
    read_liberty $library
}
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(SEQ_SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set block [ord::get_db_block]
set die [$block getDieArea]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts "corner $::env(SEQ_CORNER)"
puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
puts "cells $cells"
puts "die_width_um [format %.2f [expr {double([$die dx]) / $units}]]"
puts "die_height_um [format %.2f [expr {double([$die dy]) / $units}]]"
