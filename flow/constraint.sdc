# ==============================================================================
# constraint.sdc : timing constraints of the test controller
# ==============================================================================

# The tester steps tck at 400 ns, because a freeze state must outlast the
# S/H's two-clock hold synchroniser. Timing at 100 ns covers that period.
set clk_period  100
set io_fraction 0.2

# Clock
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The delays count from the mean clock arrival at the registers once the tree
# is built (::clock_tree_built set), and from the ideal clock before it.
# trst_n is budgeted like test_mode, so its release is timed for recovery and
# removal at the registers.
source /opt/signoff/sdc.tcl
set outside  [at_mean_arrival tck]
set io_delay [expr {$io_fraction * $clk_period}]
set_input_delay  {*}$outside $io_delay [get_ports {trst_n test_mode}]
set_output_delay {*}$outside $io_delay [all_outputs]
