# Routed lane logic at one corner

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set corner $::env(FLOW_CORNER)
set folder $::env(FLOW_REPORTS)

# List the clocks
foreach clock [all_clocks] {
  puts "report clock [get_name $clock] [get_property $clock period]"
}

# Count the objects each crossing names
foreach {command pattern} $::env(FLOW_OBJECTS) {
  puts "report objects $command $pattern [llength [$command $pattern]]"
}

# Write the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $folder/paths_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $folder/paths_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $folder/electrical_${corner}.rpt
check_setup -verbose > $folder/check_setup_${corner}.rpt

# Report the figures
puts "report setup_slack [format %.4f [worst_slack -max]]"
puts "report hold_slack [format %.4f [worst_slack -min]]"
puts "report setup_tns [format %.4f [total_negative_slack -max]]"
puts "report hold_tns [format %.4f [total_negative_slack -min]]"
puts "report max_slew_violations [sta::max_slew_violation_count]"
puts "report max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "report max_fanout_violations [sta::max_fanout_violation_count]"
puts "report antenna_nets [check_antennas -report_file $folder/antennas_${corner}.rpt]"

# Count the cells and the area
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts "report cells $cells"
puts "report core_area $core_area"
puts "report utilisation [expr {100.0 * $cell_area / $micron / $micron / $core_area}]"
