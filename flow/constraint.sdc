# fbi_seq: line clock and port budgets
current_design fbi_seq

set clk_period 250
create_clock -name clk -period $clk_period [get_ports clk_i]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# electrical
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# Delays count from the mean clock arrival at the registers, so the budgets hold once the tree is built.
# The reset is released synchronously outside and is timed like any other input (recovery, removal).
# Bias-good is asynchronous and reaches only the first flop of its synchroniser. It gets the same budget
# anyway, because a false path would leave that flop's input unconstrained and the timer would warn.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {range_i rst_ni bgood_i}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
