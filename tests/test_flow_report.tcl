# Flow figures from the router's log and the slack report

source [file join $root flow run.tcl]

set cases [file join $root tests cases]

check "flow figures from a typed report" {
  set figures [flow_figures [file join $cases flow_route.log] [file join $cases flow_slack.rpt]]
  expect_equal [dict keys $figures] {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns unconstrained_endpoints timing_check_warnings}
  expect_equal [dict get $figures unconstrained_endpoints] 0
  expect_equal [dict get $figures timing_check_warnings] 0
  expect_equal [dict get $figures route_violations] 3
  expect_near [dict get $figures setup_slack_slow_ns] 35.391 1e-9
  expect_near [dict get $figures setup_slack_fast_ns] 38.145 1e-9
}

check "worst slack of two groups in either order" {
  set figures [flow_figures [file join $cases flow_route.log] [file join $cases flow_slack.rpt]]
  expect_near [dict get $figures hold_slack_slow_ns] 0.572 1e-9
  expect_near [dict get $figures hold_slack_fast_ns] -0.052 1e-9
}

check "a route log without a count fails" {
  expect_error {flow_figures [file join $cases flow_route_unfinished.log] [file join $cases flow_slack.rpt]} "*no violation count*"
  expect_error {flow_figures [file join $cases flow_missing.log] [file join $cases flow_slack.rpt]} "*flow_missing.log*"
}

check "a garbled or short slack report fails" {
  set route [file join $cases flow_route.log]
  expect_error {flow_figures $route [file join $cases flow_slack_garbled.rpt]} "*slack 'x.572' under 'hold slow'*"
  expect_error {flow_figures $route [file join $cases flow_slack_no_section.rpt]} "*no section 'hold fast'*"
  expect_error {flow_figures $route [file join $cases flow_slack_no_path.rpt]} "*no path under 'setup fast'*"
  expect_error {flow_figures $route [file join $cases flow_missing.rpt]} "*flow_missing.rpt*"
}

check "unconstrained endpoints counted from check_setup, apart from its other warnings" {
  set route [file join $cases flow_route.log]
  set figures [flow_figures $route [file join $cases flow_slack_unconstrained.rpt]]
  expect_equal [dict get $figures unconstrained_endpoints] 2
  expect_equal [dict get $figures timing_check_warnings] 1
  set figures [flow_figures $route [file join $cases flow_slack_unconstrained_one.rpt]]
  expect_equal [dict get $figures unconstrained_endpoints] 1
  expect_equal [dict get $figures timing_check_warnings] 0
}

check "a check_setup section missing, not closed or garbled fails" {
  set route [file join $cases flow_route.log]
  expect_error {flow_figures $route [file join $cases flow_slack_no_check_setup.rpt]} "no section 'check_setup'*"
  expect_error {flow_figures $route [file join $cases flow_slack_not_closed.rpt]} "section 'check_setup'*not closed*"
  expect_error {flow_figures $route [file join $cases flow_slack_check_garbled.rpt]} "unread line under 'check_setup'*two unconstrained*"
}

check "register hold from the hold table of the named cell and pin" {
  expect_near [register_hold_ns [file join $cases flow_register.lib] sky130_fd_sc_hd__dfxtp_1 D] 0.0136 1e-12
  expect_near [register_hold_ns [file join $cases flow_register.lib] sky130_fd_sc_hd__dfxtp_2 D] 0.5 1e-12
}

check "register hold is the largest in either table" {
  set channel [open [file join $cases flow_register.lib]]
  set text [read $channel]
  close $channel
  set path [file join $root build tests flow_register_rise.lib]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts $channel [string map {-0.0047 0.02} $text]
  close $channel
  expect_near [register_hold_ns $path sky130_fd_sc_hd__dfxtp_1 D] 0.02 1e-12
}

check "register hold refuses a missing cell, pin or table and a garbled value" {
  set liberty [file join $cases flow_register.lib]
  expect_error {register_hold_ns $liberty sky130_fd_sc_hd__dfxtp_4 D} "no group*dfxtp_4*"
  expect_error {register_hold_ns $liberty sky130_fd_sc_hd__dfxtp_1 Q} "no group*Q*"
  expect_error {register_hold_ns [file join $cases flow_register_no_hold.lib] sky130_fd_sc_hd__dfxtp_1 D} "no hold_rising table*"
  expect_error {register_hold_ns [file join $cases flow_register_garbled.lib] sky130_fd_sc_hd__dfxtp_1 D} "hold value '0.01x'*"
  expect_error {register_hold_ns [file join $cases flow_missing.lib] sky130_fd_sc_hd__dfxtp_1 D} "*flow_missing.lib*"
}
