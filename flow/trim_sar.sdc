source /opt/signoff/sdc.tcl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# start and rst_n come from logic on the reference clock
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] [get_ports {start rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {start rst_n}]

# comp is the comparator's output, asynchronous to clk, and enters a
# two-flop synchroniser. Its path to the first stage is bounded and has no
# hold check, because the instant at which it is sampled is random anyway.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]

set_output_delay {*}$outside -max [expr {0.4 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
