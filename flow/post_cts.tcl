# Port budgets against the built tree, then the timing repair skipped in CTS
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
