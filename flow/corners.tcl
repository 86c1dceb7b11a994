# ============================================================================
# corners.tcl  Slack and enable margin of each corner
# ============================================================================

proc worst_slack {corner delay {endpoints {}}} {
  set arguments [list -scenes $corner -path_delay $delay -sort_by_slack]
  if {$endpoints ne ""} {
    lappend arguments -to $endpoints
  }
  set path [lindex [find_timing_paths {*}$arguments] 0]
  if {$path eq ""} {
    error "corners.tcl: no $delay path at the $corner corner"
  }
  return [sta::format_time [$path slack] 4]
}

# The enable margin is the setup slack at the enable ports, whose output delay
# stands for the driver and the earliest break strobe.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup_slack_ns     %10s" $corner [worst_slack $corner max]]
  puts $report [format "%-6s hold_slack_ns      %10s" $corner [worst_slack $corner min]]
  puts $report [format "%-6s enable_margin_ns   %10s" $corner [worst_slack $corner max [get_ports {enable[*]}]]]
}
close $report
