read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
# the derate holds whatever the sdc says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
check_setup -verbose

set antenna_nets [check_antennas]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terms [expr {[$net getITermCount] + [$net getBTermCount]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure antenna_nets $antenna_nets"
puts "figure unrouted_nets $unrouted"

# logic cells: fill and tap cells aside
set cells 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
puts "figure cells $cells"
puts "figure cell_area_um2 $area"
