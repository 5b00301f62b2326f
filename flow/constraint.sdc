# Sequencer constraints

current_design sequencer

set clk_period 1.6
create_clock -name clock -period $clk_period [get_ports clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# While the flow repairs, slow the data paths' cells further, to the macro's 1.0 V.
# Clock paths and the early side keep the plain derate, so that hold repair is
# not driven by a skew that the slower rail does not cause.
if {[info exists ::env(SEQUENCER_REPAIR_RATIO)]} {
  set_timing_derate -late -data -cell_delay [expr {1.05 * $::env(SEQUENCER_REPAIR_RATIO)}]
  set_timing_derate -late -cell_check [expr {1.05 * $::env(SEQUENCER_REPAIR_RATIO)}]
}

set requests [all_inputs -no_clocks]
set pins [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $requests
set_load 0.01 $pins

# Count port delays from the mean clock arrival at the registers, so that the
# tree's insertion delay, common to every pin, is not charged to the ports
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# Request side, registered on the rising edge
set_input_delay -max [expr {$clk_period * 0.2}] {*}$outside $requests
set_input_delay -min 0.0 {*}$outside $requests

# Reset is released early in a period, when the falling-edge registers still take
# their reset values at D, because the rising-edge registers have not left reset.
# Their release is therefore judged at the falling edge one period later.
set_multicycle_path -setup 2 -from [get_ports reset] -fall_to [get_clocks clock]
set_multicycle_path -hold 1 -from [get_ports reset] -fall_to [get_clocks clock]

# Macro pins and request_ready must settle within 0.6 ns of the edge that
# launches them, 0.2 ns ahead of the next edge. Both clock edges capture, so
# the nearer one binds, half a period after launch, for pins of either edge.
set pin_budget 0.6
set_output_delay -max [expr {$clk_period / 2 - $pin_budget}] {*}$outside $pins
set_output_delay -max [expr {$clk_period / 2 - $pin_budget}] {*}$outside -clock_fall -add_delay $pins
set_output_delay -min 0.0 {*}$outside $pins
set_output_delay -min 0.0 {*}$outside -clock_fall -add_delay $pins
