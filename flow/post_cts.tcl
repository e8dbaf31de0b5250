# Port budgets against the built tree
# SDC_FILE is unset by this step, so the flow passes the SDC as TOUNA_SDC.
set ::clock_tree_built 1
source $::env(TOUNA_SDC)

# Timing repair
repair_timing_helper
detailed_placement
check_placement -verbose
