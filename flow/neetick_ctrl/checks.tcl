# ------------------------------------------------------------------------------
# checks.tcl  Timing report sections read by the flow and constraints benches
# ------------------------------------------------------------------------------
proc neetick_section {report title} {
  set channel [open $report a]
  puts $channel "== $title"
  close $channel
}

proc neetick_units {report} {
  neetick_section $report "report_units"
  set channel [open $report a]
  puts $channel "time 1[sta::unit_scale_abbrev_suffix time]"
  close $channel
  neetick_section $report "end"
}

proc neetick_unconstrained {report} {
  neetick_section $report "check_setup -unconstrained_endpoints"
  check_setup -verbose -unconstrained_endpoints >> $report
  neetick_section $report "end"
}

proc neetick_slack {report corner min_max} {
  neetick_section $report "report_checks -path_delay $min_max -corner $corner"
  report_checks -path_delay $min_max -corner $corner -digits 4 -format full_clock_expanded >> $report
  neetick_section $report "end"
}

proc neetick_power {report corner} {
  neetick_section $report "report_power -corner $corner"
  report_power -corner $corner -digits 6 >> $report
  neetick_section $report "end"
}
