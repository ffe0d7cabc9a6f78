# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1] {
      set slack [$path_end slack]
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst == "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner ${check}_slack_ns [sta::format_time $worst 4]"
  }
}

# CROSSINGS WITHOUT A BOUND
# Every path between reg_clk and the lane clocks must end under a max-delay exception.
set unbounded 0
foreach {from to} {reg_clk clk160 reg_clk clk320 clk160 reg_clk clk320 reg_clk} {
  foreach path_end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                      -group_path_count 100000 -endpoint_path_count 1] {
    if { ![$path_end is_path_delay] } {
      puts $report "unbounded [get_full_name [$path_end pin]] $from $to"
      incr unbounded
    }
  }
}
puts $report "crossings_without_bound $unbounded"
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_worst_path_$corner.rpt
}
