# WORST SLACK OF EACH CORNER
# Setup and hold each take the worst path check at one corner, recovery and
# removal of the reset included.
set report_name $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_name.part w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      error "corner_slack: no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4]"
  }
}
close $report
file rename -force $report_name.part $report_name
