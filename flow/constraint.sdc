# syncpump_ctrl constraints

source /opt/signoff/sdc.tcl

# Clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Port environment
set synchronous [get_ports {rst_n trim_in[*] trim_load}]
set asynchronous [get_ports {en test_mode[*] edge_mode}]
set outputs [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.03 $outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets against the mean clock arrival
# The chip releases rst_n on a clock edge, so its recovery and removal are timed like trim_in.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $synchronous
set_input_delay {*}$outside -min 0.0 $synchronous
set_output_delay {*}$outside -max [expr {0.4 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# en, test_mode and edge_mode change with no relation to clk, so their delay counts from the port itself.
set_input_delay 0.0 -clock clk $asynchronous

# Both only feed the first stage of a two-flop synchroniser. The path is bounded to 5 ns, and
# its hold check is dropped.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
