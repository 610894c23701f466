# PORT BUDGETS AFTER THE TREE
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Estimate again, or the loads that the SDC sets are timed wrongly.
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
