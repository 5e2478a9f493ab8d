# ==============================================================================
# post_cts.tcl : port budgets against the built clock tree
# ==============================================================================

# The SDC is read again with the tree built, so the port delays count from
# the mean clock arrival at the registers before timing is repaired.
set ::clock_tree_built 1
read_sdc $::env(BHASEL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
