# one Liberty corner of the routed stb_ctrl, read from the project's root
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# parasitics
# The kit's extraction rules are nominal only; the 5% derate in the SDC is the margin at both corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# constraints
read_sdc flow/stb_ctrl.sdc
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# paths
puts "== check_setup"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "FIGURE setup_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "FIGURE hold_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "FIGURE antenna [check_antennas]"
puts "FIGURE cells $cells"
puts "FIGURE area_um2 [format %.1f $area]"
