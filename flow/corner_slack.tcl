# Worst paths of the routed design at each corner, on the flow's own extraction.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report_file w]
puts $stream "time unit [sta::unit_scale_abbrev_suffix time]"
close $stream

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report_file a]
    puts $stream "== $corner $check"
    close $stream
    report_checks -corner $corner -path_delay $delay -fields {slew cap} -digits 2 >> $report_file
  }
}
