# port budgets move to the built tree, so the constraints are read again before timing repair.
# SDC_FILE is no longer set at this step, hence the flow's own variable.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
