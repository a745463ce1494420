# Flow figures from the router's log and the slack report

source [file join $root flow run.tcl]

set cases [file join $root tests cases]

check "flow figures from a typed report" {
  set figures [flow_figures [file join $cases flow_route.log] [file join $cases flow_slack.rpt]]
  expect_equal [dict keys $figures] {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}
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
