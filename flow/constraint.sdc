# wq_ctrl: the production tester's 25 MHz clock, port budgets and a 5% derate (ns, pF).
current_design wq_ctrl

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
# setup: the tester clock's cycle-to-cycle jitter and margin for the tree before it is built;
# hold: both edges are the same edge of the clock, so no jitter, only a small skew margin
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.3 [get_clocks clk]
}

# on-chip variation: late paths 5% slower, early paths 5% faster, at either corner
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Inputs from the tester (start, rst_n, the pin codes): a quarter period after its clock edge,
# at least 1 ns. start goes through the two-flop synchroniser; rst_n is released between edges.
set tester_in [get_ports {start rst_n trim1_pin[*] trim2_pin[*]}]
set_input_delay -max 10.0 -clock clk $tester_in
set_input_delay -min 1.0 -clock clk $tester_in
# cmp: the comparator decides a few ns after clk_cmp (a register) rises and is sampled one
# period later; 15 ns covers clk_cmp's output path, the latch's decision and its buffer.
set_input_delay -max 15.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]
# every input driven by a standard-cell buffer at the analog boundary or the pad ring
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# Outputs: to the core's trim switches, the test mux and the comparator (through kit-cell
# buffers) and to the tester; a quarter period for their paths, held at least to the edge.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
# a buffer's input and some 100 um of wire beyond the block's edge
set_load 0.02 [all_outputs]
