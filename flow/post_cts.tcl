# Timing repair against the built tree
#
# The SDC is read again with the tree built, so that each port's delay counts from the registers'
# mean clock arrival; the stage's own repair is skipped (SKIP_CTS_REPAIR_TIMING) for this one.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
