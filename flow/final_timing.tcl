# ==============================================================================
# final_timing.tcl : routed controller timed at one corner
# ==============================================================================

# Built tree, and recovery and removal of trst_n
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1

# Design at one corner
foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# Reports
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_checks -to [get_pins -hierarchical */RESET_B] -path_delay min_max -digits 3

# Figures
puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure antennas [check_antennas]"
