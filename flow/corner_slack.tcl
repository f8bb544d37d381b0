# WORST SLACK PER CORNER
# The stock report gives the worst over both corners, so each corner's
# setup and hold are written to a report of their own after extraction.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if {$path_end == ""} {
      error "no $check path at corner $corner"
    }
    puts $stream "$corner $check [sta::format_time [$path_end slack] 4]"
  }
}
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded >> $corner_report
  }
}
