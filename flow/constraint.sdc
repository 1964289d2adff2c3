# ==============================================================================
# constraint.sdc           word clock and port budgets of the lane logic
# ==============================================================================

current_design winbidi_logic

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# 16-bit words at 1.6 Gb/s
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The deserialiser, the register port and the analog blocks' code latches run
# on the same word clock, so each side keeps a fifth of the period.
set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr 0.2 * $period] -clock clk $inputs
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The far clock detector comes from the other die and meets a two-stage
# synchroniser, so it holds no path of the word clock.
set_false_path -from [get_ports far_clock_seen]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
