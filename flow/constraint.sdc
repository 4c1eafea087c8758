current_design dulfuse_seq

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DRIVERS AND LOADS
set inputs [get_ports {start mode[*] prog_start prog_word[*] prog_key[*] bit_in}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs  ;# kit buffer input and wire, pF

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers once the tree is built.
# bit_in is valid about 6 ns after strobe rises and is captured a full cycle later,
# so 40 % of the period covers it with strobe's own clock-to-output and wire.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.40 * $period}] $inputs
set_input_delay {*}$outside -min [expr {0.05 * $period}] $inputs
set_output_delay {*}$outside -max [expr {0.40 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS RESET
# rst_n asserts at any time, so it has no hold check. Its release is bounded
# instead, with each flip-flop's recovery time, so that all leave reset on one edge.
set_max_delay -ignore_clock_latency [expr {0.20 * $period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
