# Unrouted nets and the worst setup and hold slack of each corner, after the final report's parasitics
set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[$net getITermCount] + [$net getBTermCount] >= 2 && [$net getWire] == "NULL"} {
    incr unrouted
  }
}
puts $report "unrouted $unrouted"

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1] 0]
    if {$path == ""} {
      puts $report "$corner $check none"
    } else {
      puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
    }
  }
}
close $report
