# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(DIGITAL_SDC)

# TIMING REPAIR
# The SDC sets its loads after the last estimate, so the parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
