current_design sequencer

set period 195.3

# clocks
create_clock -name clk -period $period [get_ports clk]

# the gate's output carries a clock of its own, the master of the ripple clocks, because a
# clock divided straight from clk would be traced through the gate's enable register
create_generated_clock -name gated_clk -combinational -source [get_ports clk] \
    [get_pins clock_gate/GCLK]

# ripple counter and run, one clock on each register's clock pin. The inverter that drives
# that pin is also the toggle input of the stage before, so a clock there would be timed as
# that stage's data against the next stage's edge
set divide 2
foreach {name register} {
    count_1 {count\[1\]$_DFF_NN0_}
    count_2 {count\[2\]$_DFF_NN0_}
    count_3 {count\[3\]$_DFF_NN0_}
    count_4 {count\[4\]$_DFF_NN0_}
    count_5 {count\[5\]$_DFF_NN0_}
    run_clk {run$_DFF_NN0_}
} {
    create_generated_clock -name $name -master_clock gated_clk -divide_by $divide \
        -source [get_pins clock_gate/GCLK] [get_pins $register/CLK]
    set divide [expr {2 * $divide}]
}

# awake is set on the first gated edge after the clear and then holds until the next
# clear, while run is first clocked on the 64th, so awake never changes on a run edge.
# The same-edge hold check against the ripple's latency is false. From a state the flops
# powered up in, the two can meet on one edge, and either value that run takes is safe
# because RUN needs awake as well
set_false_path -hold -from [get_pins {bias_en$_DFF_PN0_/CLK}] -to [get_pins {run$_DFF_NN0_/D}]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en and rst_n are asynchronous. en passes the synchroniser, and both release the clear while
# every gated register's clock is stopped, so they keep a bound of half a period and no hold check
set_input_delay -clock clk 0 [get_ports {en rst_n}]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
