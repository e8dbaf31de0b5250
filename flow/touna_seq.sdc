set clk_period 1000
set io_budget 200
set async_bound 10

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
source /opt/signoff/sdc.tcl
set inputs [get_ports {pd bias_ok uv_ok out_ok}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous inputs
# PD is the registers' asynchronous reset, and BIAS_OK, UV_OK and OUT_OK each enter a two-flop synchroniser, so
# none has a hold or removal check. Each keeps a bound of async_bound past its input budget, so that a long path
# still shows.
set_max_delay -ignore_clock_latency [expr {$io_budget + $async_bound}] -from $inputs
set_false_path -hold -from $inputs
