# ============================================================================
# wakeseq.sdc    timing constraints of the wake-up sequencer
# ============================================================================

# ---------------------------------------------------------------- clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# EN is asynchronous to CLK. It gates the clock and releases the resets, and
# the synchroniser absorbs a late arrival, so its paths get a bound of a tenth
# of the period and no hold check. The input delay is there only because the
# gate's enable check is left untimed without one.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The outputs drive level shifters of the analog part, which no clock
# samples. They must settle within a fifth of the period.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
