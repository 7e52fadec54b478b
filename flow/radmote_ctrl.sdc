# radmote_ctrl at 1 MHz
# Every register runs on the falling edge. The comparators latch on the rising edge and
# the analog blocks act on the logic's outputs at the next one, so every port is timed
# against the rising edge.
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Read again after the tree is built, which then must stay propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# Comparator decisions and the other inputs settle within 100 ns of the rising edge
set_input_delay -clock clk -max 100.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Packets, trim codes and the count must be settled 100 ns before the next rising edge
set_output_delay -clock clk -max 100.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
