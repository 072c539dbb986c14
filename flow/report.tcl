# Final timing of the routed phase generator at one corner, or its area and power
# Environment: RESULTS (the flow's results folder), LIBERTY, REPORT (timing or power).
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

if {$::env(REPORT) eq "timing"} {
  report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
  report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
  puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
  puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
} else {
  # Activity 0.19 is the mean of the 47 phase outputs in normal operation
  # (140 toggles in 16 clock periods). The held inputs never toggle.
  set_power_activity -global -activity 0.19 -duty 0.5
  set_power_activity -input_ports {rst_n tm bsel*} -activity 0.0 -duty 1.0
  report_power
  report_design_area
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "power_uw [format %.3f [expr {$total * 1e6}]]"
  puts "area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"
  set die [[ord::get_db_block] getDieArea]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  puts "die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
}
