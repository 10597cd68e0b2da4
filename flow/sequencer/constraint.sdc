# Sequencer constraints

source /opt/signoff/sdc.tcl

current_design sequencer

# tester clock
set clk_period 20
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count the tester's budgets from the registers' mean clock arrival, which moves once the tree is built.
set inputs [list [get_ports trst_n] [get_ports tstart]]
set outside [at_mean_arrival tck]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
