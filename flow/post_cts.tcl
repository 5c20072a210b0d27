# Timing repair once the clock tree is built
# The constraints are read again so that they see the propagated tree.
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
