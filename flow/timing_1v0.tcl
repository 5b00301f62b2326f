# Worst setup paths of the routed sequencer at 1.0 V

set results $::env(SEQUENCER_RESULTS)
set ratio $::env(SEQUENCER_RATIO_1V0)

read_liberty $::env(SLOW_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Scale the cells' delays and checks by the chain's ratio on top of the 5 % derate.
# Wires keep the plain derate, since their delay does not follow the supply.
foreach type {-cell_delay -cell_check} {
  set_timing_derate $type -early [expr {0.95 * $ratio}]
  set_timing_derate $type -late [expr {1.05 * $ratio}]
}

puts "corner 1v0 setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "corner 1v0 hold"
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "corner end"
