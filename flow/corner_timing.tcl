# ONE CORNER
read_liberty $::env(DIGITAL_LIBERTY)
read_db $::env(DIGITAL_ODB)
read_spef $::env(DIGITAL_SPEF)

# CONSTRAINTS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(DIGITAL_SDC)
set_propagated_clock [all_clocks]

# The SDC sets its loads after the parasitics were read, and OpenSTA times them correctly only
# once the SPEF is read again.
read_spef $::env(DIGITAL_SPEF)

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
