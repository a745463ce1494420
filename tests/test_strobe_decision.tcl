# Comparator decisions from the set outputs within one strobe, on levels and on stand-in waveforms

source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]

check "decision each way from settled levels" {
  expect_equal [strobe_decision::classify 1.8 0.0 1.8 1.8] 1
  expect_equal [strobe_decision::classify 0.0 1.8 0.0 1.8] 0
  expect_equal [strobe_decision::classify 1.55 0.15 1.59 1.62] 1
}

check "a latch that never flipped is no decision" {
  expect_error {strobe_decision::classify 1.8 1.8 1.8 1.8} "*did not decide in this strobe*"
  expect_error {strobe_decision::classify 1.8 1.8 0.0 1.8} "*did not decide in this strobe*"
}

check "both set outputs low, or cmp against the set output, fails" {
  expect_error {strobe_decision::classify 0.0 0.0 1.8 1.8} "*set and reset at once*"
  expect_error {strobe_decision::classify 1.8 0.0 0.0 1.8} "*cmp disagrees*"
  expect_error {strobe_decision::classify 0.0 1.8 1.8 1.8} "*cmp disagrees*"
}

check "a level between the rails fails" {
  expect_error {strobe_decision::classify 1.8 0.9 1.8 1.8} "*not at a rail*setn_b = 0.900 V*"
  expect_error {strobe_decision::classify 1.8 0.0 1.0 1.8} "*not at a rail*cmp = 1.000 V*"
}

check "a pause counts only with its condition met" {
  set met {{15: condition met: stop  when v(setn_b) < 0.162} {doAnalyses: Too many iterations without convergence}}
  expect_equal [strobe_decision::halted $met] 1
  expect_equal [strobe_decision::halted {{No. of Data Rows : 1035}}] 0
  expect_error {strobe_decision::halted {{doAnalyses: Too many iterations without convergence}}} "*stopped with no decision*"
  expect_error {strobe_decision::halted {{doAnalyses: pause requested}}} "*stopped with no decision*"
}

proc stand_in_session {name params} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel "strobe decision stand-in"
  set values [dict merge {setp_fall 1u setn_fall 1u cmp_start 0 cmp_end 0 cmp_move 1u} $params]
  puts $channel ".param [join [lmap {key value} $values {string cat $key = $value}]]"
  puts $channel ".include [file join $root tests cases strobe_decision_latch.spi]"
  puts $channel ".end"
  close $channel
  set session [spice_session::open_deck $deck [file join $folder $name.log]]
  return $session
}

proc stand_in_read {name params} {
  set session [stand_in_session $name $params]
  set status [catch {
    set decision [strobe_decision::read $session {setp_b v(setp_b) setn_b v(setn_b) cmp v(cmp)} 1.8 0.1n 102n]
    spice_session::command $session "let run_end = time\[length(time)-1\]"
    set found [spice_session::values [spice_session::command $session "print run_end"] run_end]
  } message]
  spice_session::close_deck $session
  if {$status} {
    error $message
  }
  return [list $decision [dict get $found run_end]]
}

check "a live strobe stops once cmp has followed the set output" {
  lassign [stand_in_read decision_set {setn_fall 15n cmp_end 1.8 cmp_move 18n}] decision stop
  expect_equal $decision 1
  expect_near $stop 19e-9 0.3e-9
  lassign [stand_in_read decision_reset {setp_fall 40n cmp_start 1.8 cmp_end 0 cmp_move 44n}] decision stop
  expect_equal $decision 0
  expect_near $stop 45e-9 0.3e-9
}

check "a repeat of the held state counts once its set output falls" {
  lassign [stand_in_read decision_repeat {setn_fall 12n cmp_start 1.8 cmp_end 1.8}] decision stop
  expect_equal $decision 1
  expect_near $stop 13e-9 0.3e-9
}

check "a live strobe whose latch never flips fails at the capture point" {
  expect_error {stand_in_read decision_stale {cmp_start 1.8 cmp_end 1.8}} "*did not decide in this strobe*"
  expect_error {stand_in_read decision_late {setn_fall 101.5n cmp_end 1.8 cmp_move 150n}} "*not at a rail*"
}

check "a set output whose cmp never follows fails" {
  expect_error {stand_in_read decision_stuck {setp_fall 20n cmp_start 1.8 cmp_end 1.8}} "*cmp disagrees*"
}

check "the latch level at the start of the strobe" {
  strobe_decision::start_level 1.79 1 1.8
  strobe_decision::start_level 0.01 0 1.8
  expect_error {strobe_decision::start_level 0.01 1 1.8} "*does not hold cmp = 1*"
  expect_error {strobe_decision::start_level 1.79 0 1.8} "*does not hold cmp = 0*"
  expect_error {strobe_decision::start_level 0.9 1 1.8} "*does not hold cmp = 1*cmp = 0.900 V*"
  expect_error {strobe_decision::start_level 0.9 0 1.8} "*does not hold cmp = 0*"
}

proc held_read {name params held} {
  set session [stand_in_session $name $params]
  set status [catch {
    strobe_decision::read $session {setp_b v(setp_b) setn_b v(setn_b) cmp v(cmp)} 1.8 0.1n 102n 0.5n $held
  } message]
  spice_session::close_deck $session
  if {$status} {
    error $message
  }
  return $message
}

check "a live strobe from a held 1 resets, and one from a held 0 sets" {
  expect_equal [held_read decision_held_one {setp_fall 30n cmp_start 1.8 cmp_end 0 cmp_move 33n} 1] 0
  expect_equal [held_read decision_held_zero {setn_fall 30n cmp_start 0 cmp_end 1.8 cmp_move 33n} 0] 1
}

check "a live strobe that does not start from the held level fails" {
  expect_error {held_read decision_not_held {setp_fall 30n cmp_start 0 cmp_end 0 cmp_move 33n} 1} "*does not hold cmp = 1*"
  expect_error {held_read decision_not_reset {setp_fall 30n cmp_start 1.8 cmp_end 0 cmp_move 33n} 0} "*does not hold cmp = 0*"
}

check "a latch held at 1 that cannot reset fails" {
  expect_error {held_read decision_stuck_one {setp_fall 30n cmp_start 1.8 cmp_end 1.8} 1} "*cmp disagrees*"
}
