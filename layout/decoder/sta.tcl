# dtf_decoder timing at one corner

read_db $::env(DECODER_ODB)
read_liberty $::env(DECODER_LIB)

# Read the constraints as after the tree, then the extracted parasitics
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(DECODER_SPEF)

# Report the worst setup and hold slack, recovery and removal included
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts [format "flow_sta: setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "flow_sta: hold_slack_ns = %.4f" [worst_slack -min]]

# Count the logic cells and their area, fillers aside
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
puts "flow_sta: cell_count = $cells"
puts [format "flow_sta: cell_area_um2 = %.1f" $cell_area]
puts [format "flow_sta: die_area_um2 = %.1f" $die_area]
puts [format "flow_sta: die_width_um = %.2f" [expr {double([$die dx]) / $micron}]]
puts [format "flow_sta: die_height_um = %.2f" [expr {double([$die dy]) / $micron}]]

# Count signal nets with two pins or more and no routed wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[$net getITermCount] + [$net getBTermCount] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "flow_sta: unrouted_nets = $unrouted"
