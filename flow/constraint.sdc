# ==================================================================================================
# constraint.sdc: sequencer clock, ports and derates
# ==================================================================================================

current_design mentune_seq

# ---- Clock -------------------------------------------------------------------------------------
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates -----------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports -------------------------------------------------------------------------------------
set async_inputs [get_ports {rst_n en}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# bias_en, cm_hold and ready run across the macro to the bias and CM switches. The 50 fF load
# and the fifth of the period held back cover that route and the switches' input stage.
set_load 0.05 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# en and rst_n have no timing relation to clk and each enters a two-flop synchroniser (rst_n
# asserts at once and is released through its own pair). A 5 ns bound from the pin replaces their
# setup and recovery checks, to keep the route short and the synchronisers' latency fixed. Hold
# and removal checks are removed because an asynchronous edge can fall anywhere in the cycle.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
