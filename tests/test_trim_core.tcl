# The trim core's expected thresholds, and its two circuits on stand-in decks

source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib trim_core.tcl]

check "expected thresholds scale with the reference units" {
  expect_near [trim_core::expected 3000.0 7 low 7] 1500.0 1e-9
  expect_near [trim_core::expected 3000.0 7 high 7] 6000.0 1e-9
  expect_near [trim_core::expected 3136.4 8 normal 7] 3000.03 0.01
  expect_near [trim_core::expected 3000.0 7 normal 9] 3272.73 0.01
  expect_near [trim_core::expected 2800.0 4 low 5] 1326.32 0.01
  expect_near [trim_core::expected 3300.0 10 high 13] 6600.0 1e-9
}

check "expected thresholds refuse garbled input" {
  expect_error {trim_core::expected 3000.0 7 low 16} "*not one of 0 to 15*"
  expect_error {trim_core::expected 3000.0 x normal 7} "*not one of 0 to 15*"
  expect_error {trim_core::expected abc 7 normal 7} "*not a resistance*"
  expect_error {trim_core::expected -3000 7 normal 7} "*not a resistance*"
  expect_error {trim_core::expected 3000.0 7 middle 7} "*no margin named middle*"
}

# Two one-resistor decks standing in for the trim deck and its held-one companion
proc stand_in_decks {name second_title} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set decks {}
  foreach {suffix title} [list {} "trim core stand-in" _held_one $second_title] {
    set deck [file join $folder $name$suffix.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel "Vsupply supply 0 1"
    puts $channel "Rfuse0 supply 0 1k"
    puts $channel ".end"
    close $channel
    lappend decks $deck
  }
  return $decks
}

check "both circuits are loaded, told apart and altered together" {
  lassign [stand_in_decks trim_core_pair "trim core stand-in, latch holding 1"] deck companion
  set trim_core::held_one_deck $companion
  set session [spice_session::open_deck $deck [file join [file dirname $deck] trim_core_pair.log]]
  set status [catch {
    set circuits [dict get [trim_core::circuits $session] circuits]
    expect_equal [dict get $circuits 1] 1
    expect_equal [dict get $circuits 0] 2
    trim_core::everywhere $session {{alter rfuse0 = 2k}} 1
    set resistances {}
    foreach number {1 2} {
      set lines [spice_session::command $session "setcirc $number\nop\nprint i(vsupply)"]
      lappend resistances [expr {-1.0 / [dict get [spice_session::values $lines i(vsupply)] i(vsupply)]}]
    }
    expect_near [lindex $resistances 0] 2000.0 1e-6
    expect_near [lindex $resistances 1] 2000.0 1e-6
  } message]
  spice_session::close_deck $session
  if {$status} {
    error $message
  }
}

check "a companion that is missing or not told apart fails" {
  lassign [stand_in_decks trim_core_same "trim core stand-in"] deck companion
  set trim_core::held_one_deck $companion
  set session [spice_session::open_deck $deck [file join [file dirname $deck] trim_core_same.log]]
  set status [catch {trim_core::circuits $session} message]
  spice_session::close_deck $session
  expect_equal $status 1
  expect_equal [string match "*does not list both circuits*" $message] 1

  set trim_core::held_one_deck [file join [file dirname $deck] no_such_deck.sp]
  set session [spice_session::open_deck $deck [file join [file dirname $deck] trim_core_missing.log]]
  set status [catch {trim_core::circuits $session} message]
  spice_session::close_deck $session
  expect_equal $status 1
  expect_equal [string match "*no deck written*" $message] 1
}

check "expected thresholds from two codes follow their line" {
  # 150 Ohm a unit and 200 Ohm of intercept: code 3 is 18 units, code 7 is 22
  set normal [expr {200.0 + 150.0 * 18}]
  set untrimmed [expr {200.0 + 150.0 * 22}]
  expect_near [trim_core::expected_from_two $normal 3 $untrimmed 7 high 0] [expr {200.0 + 150.0 * 37}] 1e-6
  expect_near [trim_core::expected_from_two $normal 3 $untrimmed 7 low 5] [expr {200.0 + 150.0 * 9}] 1e-6
  # either order of the two points
  expect_near [trim_core::expected_from_two $untrimmed 7 $normal 3 high 0] [expr {200.0 + 150.0 * 37}] 1e-6
  # a line through the origin is the scaling of one threshold
  expect_near [trim_core::expected_from_two 2700.0 3 3300.0 7 high 0] [trim_core::expected 2700.0 3 high 0] 1e-6
}

check "expected thresholds from two codes refuse one code or garbled input" {
  expect_error {trim_core::expected_from_two 3000.0 7 3000.0 7 high 7} "*give no line*"
  expect_error {trim_core::expected_from_two 3000.0 3 -1 7 high 7} "*not a resistance*"
  expect_error {trim_core::expected_from_two 3000.0 3 3300.0 7 high 16} "*not one of 0 to 15*"
}

check "comparator nets are named as the flat extraction or the schematic names them" {
  set flat [file join $root tests cases core_netlist_flat.spice]
  set schematic [file join $root tests cases core_netlist_schematic.spice]
  expect_equal [trim_core::comparator_net $flat setp_b] xcore.xcomparator_setp_b
  expect_equal [trim_core::comparator_net $flat q] xcore.xcomparator_q
  expect_equal [trim_core::comparator_net $flat qb] xcore.xcomparator_qb
  expect_equal [trim_core::comparator_net $schematic setp_b] xcore.xcomparator.setp_b
  expect_equal [trim_core::comparator_net $schematic qb] xcore.xcomparator.qb
}

check "comparator nets are refused from a core without a comparator or without a netlist" {
  expect_error {trim_core::comparator_net [file join $root tests cases core_netlist_no_comparator.spice] setp_b} \
    "*no comparator net setp_b*"
  expect_error {trim_core::comparator_net [file join $root tests cases core_netlist_flat.spice] setn} \
    "*no comparator net setn*"
  expect_error {trim_core::comparator_net [file join $root tests cases no_such_netlist.spice] setp_b} \
    "*no such file*"
}

check "each deck of the pair holds its low latch side through the operating point" {
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder trim_core_written.sp]
  trim_core::write_deck $deck "trim core written" $root header.spice \
    [file join $root tests cases core_netlist_flat.spice]
  set lines {}
  foreach path [list $deck $trim_core::held_one_deck] {
    set channel [open $path]
    lappend lines [lsearch -all -inline [split [read $channel] \n] .ic*]
    close $channel
  }
  expect_equal [lindex $lines 0] [list ".ic v(xcore.xcomparator_q)=0"]
  expect_equal [lindex $lines 1] [list ".ic v(xcore.xcomparator_qb)=0"]
}
