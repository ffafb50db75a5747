# the routed block at one corner: slacks, logic cells and area, power, and the SDF
# (openroad; env: SIB_ODB SIB_SPEF SIB_SDC SIB_LIBS SIB_SDF, or SIB_SDF empty)
foreach lib $::env(SIB_LIBS) {
  read_liberty $lib
}
read_db $::env(SIB_ODB)
read_sdc $::env(SIB_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SIB_SPEF)
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_power

# the library's time unit is ps (checked below)
puts "time_unit = [sta::unit_scale time]"
puts "setup_slack_ps = [sta::format_time [sta::worst_slack_cmd max] 2]"
puts "hold_slack_ps = [sta::format_time [sta::worst_slack_cmd min] 2]"
puts "setup_tns_ps = [sta::format_time [sta::total_negative_slack_cmd max] 2]"
puts "hold_tns_ps = [sta::format_time [sta::total_negative_slack_cmd min] 2]"

# logic cells: every instance but taps, fillers and decaps
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if { [$m isFiller] || [$m getType] == "CORE_WELLTAP" || [string match "DECAP*" [$m getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$m getWidth]) * [$m getHeight] / ($dbu * $dbu) }]
}
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.2f" $area]
puts [format "die_area_um2 = %.2f" [expr { double([$die dx]) * [$die dy] / ($dbu * $dbu) }]]
set pw [sta::design_power [sta::cmd_scene]]
puts [format "power_mw = %.4f" [expr { [lindex $pw 3] * 1e3 }]]

if { $::env(SIB_SDF) != "" } {
  write_sdf -no_timestamp -digits 3 $::env(SIB_SDF)
}
