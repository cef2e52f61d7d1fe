current_design sequencer

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# the clock is ideal until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {strobe fast}]
set_input_delay -clock clk -min 0.0 [get_ports {strobe fast}]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The comparators settle during the evaluation and are captured 3.5 cycles (fast) or five cycles
# after release by a two-flop synchroniser, so their inputs only need a bound of one period and no
# hold check.
set_input_delay -clock clk 0.0 [get_ports {win[*]}]
set_max_delay -ignore_clock_latency $period -from [get_ports {win[*]}]
set_false_path -hold -from [get_ports {win[*]}]

# en and rst_n are asynchronous. They reach the sleep and boost gates, the clock gate's own latch and
# the asynchronous reset of the reset synchroniser, which releases the rest of the gated domain on its
# own clock, so removal is not checked and the paths only get a bound of one period.
set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_max_delay -ignore_clock_latency $period -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
