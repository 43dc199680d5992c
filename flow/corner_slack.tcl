# Worst setup and hold slack at each corner, one line each: CORNER CHECK SLACK_NS

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -scenes $corner] {
      set slack [$path_end slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst ne "" } {
      puts $report "$corner $check [sta::format_time $worst 4]"
    }
  }
}

close $report
