# Run by the flow's run target after finish, with the flow's own corners and the final SDC and SPEF
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/igura_timing.rpt w]

# WORST SLACK BY CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if { [llength $ends] == 0 } {
      error "no $check path at the $corner corner"
    }
    puts $report [format "%s %s_slack_ns %.4f" $corner $check [get_property [lindex $ends 0] slack]]
  }
}

# DERATE
# The worst path from a register at the slow corner is timed again with the derate removed. Input
# delays are not derated, so the path starts at a clock pin.
proc path_arrival { delay start end } {
  set ends [find_timing_paths -path_delay $delay -corner slow -from $start -to $end]
  if { [llength $ends] != 1 } {
    error "[llength $ends] paths from $start to $end"
  }
  return [expr {[[lindex $ends 0] data_arrival_time] * 1e9}]
}

set measured {}
foreach {side delay} {late max early min} {
  set ends [find_timing_paths -path_delay $delay -corner slow -from [all_registers -clock_pins] -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no register path for the $side derate"
  }
  set start [get_property [lindex $ends 0] startpoint]
  set end [get_property [lindex $ends 0] endpoint]
  lappend measured $side $delay $start $end [path_arrival $delay $start $end]
}
unset_timing_derate
foreach {side delay start end arrival} $measured {
  puts $report [format "derate %s %.9f %.9f %s %s" $side $arrival [path_arrival $delay $start $end] \
    [get_full_name $start] [get_full_name $end]]
}
close $report
