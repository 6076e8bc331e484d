# Post-CTS timing repair

# reread constraints on the built tree
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
