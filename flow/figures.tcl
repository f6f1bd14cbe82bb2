set results $::env(FIGURES_RESULTS)
set out [open $::env(FIGURES_OUT) w]

proc figure {name value} {
  global out
  puts $out "$name $value"
  flush $out
}

# ROUTED DESIGN
foreach lib $::env(FIGURES_LIBERTY) {
  read_liberty $lib
}
read_db $results/6_final.odb
source $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# TIMING
figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]
figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]

# The fanout count crashes OpenSTA where no limit is set, and with no limit
# there is nothing to violate.
if {[sta::max_fanout_check_limit] < 1e30} {
  figure max_fanout_violations [sta::max_fanout_violation_count]
} else {
  figure max_fanout_violations 0
}

# CELL AREA
# fill, decap and tap cells are left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [$master isFiller]} {
    continue
  }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
figure cell_area_um2 $area
figure antenna_violations [check_antennas]

# POWER
if {[info exists ::env(FIGURES_VCD)]} {
  read_vcd -scope $::env(FIGURES_VCD_SCOPE) $::env(FIGURES_VCD)
  report_activity_annotation
  report_power
  array set default_scene {}
  lassign [sta::design_power [sta::parse_scene default_scene]] internal switching leakage total
  figure power_w $total
  figure leakage_power_w $leakage
}
close $out
