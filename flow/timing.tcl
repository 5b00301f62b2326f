# Worst paths of the routed sequencer

set results $::env(SEQUENCER_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Report each corner's worst path of every group
foreach corner {slow fast} {
  puts "corner $corner setup"
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {input_pin fanout capacitance slew} -digits 4
  puts "corner $corner hold"
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 4
}
puts "corner end"
