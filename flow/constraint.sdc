current_design sequencer

# CLOCK
# The test clock is 56 kHz. A session may set ::clock_period_ns first to time the same layout at
# a shorter period, and the port budgets scale with it.
if {![info exists ::clock_period_ns]} { set ::clock_period_ns [expr {1e3 / 0.056}] }
create_clock -name clk -period $::clock_period_ns [get_ports clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TIMING DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# decision comes from the comparator latch, which is strobed in the second half of the cycle,
# so it is given 55% of the period. rst_n and test come from the tester and get half a period.
# Outputs must settle in the first tenth of p1, ahead of the mux's first sample and the strobe.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set period $::clock_period_ns

set_input_delay {*}$outside -max [expr {0.55 * $period}] [get_ports decision]
set_input_delay {*}$outside -max [expr {0.50 * $period}] [get_ports {rst_n test}]
set_input_delay {*}$outside -min 0 [get_ports {decision rst_n test}]

set_output_delay {*}$outside -max [expr {0.10 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
