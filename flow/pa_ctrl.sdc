# ----------------------------------------------------------------------------
# pa_ctrl.sdc   50 MHz clock, port budgets and derate
# ----------------------------------------------------------------------------

current_design pa_ctrl

# clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ports
# TEST and RST_N are asynchronous to CLK, but their paths are timed with the
# other inputs, so the synchroniser's first stage and the reset tree stay short.
set_input_delay  [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
