current_design decimator

set period 195.3

# clock, which reaches the filter through the hand-placed gate
create_clock -name clk -period $period [get_ports clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DOUT changes at the end of p1, which is at most 0.64 of a period after the rise
set_input_delay -clock clk -max [expr {0.7 * $period}] [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# READY leaves the sequencer's run register just after a rise, and rst_n is released by the
# chip's own reset synchroniser on clk, so both are timed as synchronous inputs
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {ready rate rst_n}]
set_input_delay -clock clk -min 0 [get_ports {ready rate rst_n}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
