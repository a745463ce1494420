# worst paths at each corner after extraction, read by run.tcl

# The set arc of the request register carries pd and rst_n on to apd, the selects and the reset of
# done without the clock, and OpenSTA leaves such arcs out unless told.
sta::set_preset_clr_arcs_enabled 1

proc noofuse_section {report title} {
  set channel [open $report a]
  puts $channel "== $title"
  close $channel
}

set report [file join $::env(REPORTS_DIR) 6_noofuse_slack.rpt]
file delete $report

# setup with recovery, hold with removal
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    noofuse_section $report "$check $corner"
    report_checks -scenes $corner -path_delay $side -group_path_count 1 -digits 3 >> $report
  }
}

# check_setup prints nothing when every check is clean, so a closing section tells a clean report
# from one cut short.
noofuse_section $report "check_setup"
check_setup -verbose >> $report
noofuse_section $report "end"
