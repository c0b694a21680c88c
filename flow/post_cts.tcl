# With the tree built, the SDC places the port delays at the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(SEQ_SDC)

# REPAIR
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
