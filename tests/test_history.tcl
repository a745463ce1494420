# Read after an open fuse: decisions and threshold shift from known levels

source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib history.tcl]

set history_expected {1 0 1 1 0 0 0 1}

# Printed lines for the given decisions (1, 0, or "none" for a strobe with both set outputs high)
# and com levels, with sense at 0.3 V
proc history_lines {decisions coms} {
  set lines [list "supply = 1.8"]
  set bit 0
  foreach decision $decisions com $coms {
    switch -- $decision {
      1       {lassign {1.8 0.0 1.8} setp_b setn_b cmp}
      0       {lassign {0.0 1.8 0.0} setp_b setn_b cmp}
      default {lassign {1.8 1.8 0.0} setp_b setn_b cmp}
    }
    lappend lines "strobe$bit = [expr {1.7e-6 + 2e-7 * $bit}]" "com$bit = $com" "sense$bit = 0.3"
    lappend lines "setp_b$bit = $setp_b" "setn_b$bit = $setn_b" "cmp$bit = $cmp"
    incr bit
  }
  return $lines
}

set history_coms {1.7 0.27 1.7 0.33 0.05 0.2673 0.05 0.33165}

check "history decisions as expected" {
  expect_equal [history::bit_errors [history_lines $history_expected $history_coms] $history_expected notes] 0
  expect_equal [llength $notes] 0
}

check "history wrong and undecided strobes are errors" {
  set decisions [lreplace [lreplace $history_expected 3 3 0] 6 6 none]
  expect_equal [history::bit_errors [history_lines $decisions $history_coms] $history_expected notes] 2
  expect_equal [string match "bit 3: read 0, want 1" [lindex $notes 0]] 1
  expect_equal [string match "bit 6: *did not decide*" [lindex $notes 1]] 1
}

check "history missing strobe is an error" {
  set lines [history_lines [lrange $history_expected 0 6] [lrange $history_coms 0 6]]
  expect_equal [history::bit_errors $lines $history_expected notes] 1
  expect_equal [string match "bit 7: *missing*" [lindex $notes 0]] 1
}

check "history without the supply fails" {
  set lines [lrange [history_lines $history_expected $history_coms] 1 end]
  expect_error {history::bit_errors $lines $history_expected notes} "*supply*missing*"
}

# com 1% low after the intact fuse at 0.9 and 0.5% high at 1.1: the open fuse moves the threshold
# down 1% at the first pair and up 0.5% at the second
check "history shift is the larger pair, with its sign" {
  set lines [history_lines $history_expected $history_coms]
  expect_near [history::shift_pct $lines {1 5 3 7}] -1.0 0.001
  expect_near [history::shift_pct $lines {3 7 1 5}] -1.0 0.001
  expect_near [history::shift_pct $lines {3 7}] 0.5 0.001
}

check "history shift without sense fails" {
  set lines [string map {"sense5 = 0.3" "sense5 = 0"} [history_lines $history_expected $history_coms]]
  expect_error {history::shift_pct $lines {1 5}} "*sense*"
}

check "history levels read at the strobe and the capture" {
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder history_measure.sp]
  set channel [open $deck w]
  puts $channel "history measurement case"
  puts $channel ".include [file join $root tests cases history_waves.spi]"
  puts $channel ".control"
  puts $channel "let bits = 8"
  puts $channel "let setp_b = v(xcore.xcomparator.setp_b)"
  puts $channel "let setn_b = v(xcore.xcomparator.setn_b)"
  puts $channel ".endc"
  puts $channel ".include [file join $root benches lib history_measure.spi]"
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  set lines [split $output \n]
  expect_equal [history::bit_errors $lines $history_expected notes] 0
  expect_near [dict get [history::levels $lines 4] com] 0.24 1e-4
  expect_near [dict get [history::levels $lines 7] strobe] 3.1005e-6 1e-9
  expect_near [history::shift_pct $lines {1 5}] [expr {(0.25 / 0.21 - 1) * 100}] 0.01
}
