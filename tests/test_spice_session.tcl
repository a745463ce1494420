# Reading "name = value" lines from ngspice output

source [file join $root benches lib spice_session.tcl]

check "values from a print" {
  set found [spice_session::values [case_lines print_cmp.txt] cmp_level]
  expect_near [dict get $found cmp_level] 1.7999 1e-6
}

check "values keep sign and exponent" {
  set found [spice_session::values {{top_first = -2.5e-01} {top_last = 3.0E+02}} {top_first top_last}]
  expect_equal [dict get $found top_first] -0.25
  expect_equal [dict get $found top_last] 300.0
}

check "a missing value fails" {
  expect_error {spice_session::values [case_lines print_cmp.txt] {idda_ua}} "*'idda_ua' missing*"
}

check "a garbled value fails" {
  expect_error {spice_session::values {{level = 1.2.3}} {level}} "*not a number*"
  expect_error {spice_session::values {{level = nan(ind)}} {level}} "*not a number*"
}

check "a value printed twice fails" {
  expect_error {spice_session::values {{level = 1} {level = 0}} {level}} "*printed twice*"
}

check "a live session reads a divider, and an error stops it" {
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder divider.sp]
  set channel [open $deck w]
  puts $channel "divider\nV1 a 0 1.8\nR1 a b 2k\nR2 b 0 1k\n.end"
  close $channel
  set session [spice_session::open_deck $deck [file join $folder divider.log]]
  spice_session::command $session "op"
  set found [spice_session::values [spice_session::command $session "print v(b)"] {v(b)}]
  expect_near [dict get $found v(b)] 0.6 1e-6
  spice_session::command $session "alter r2 = 2k"
  spice_session::command $session "op"
  set found [spice_session::values [spice_session::command $session "print v(b)"] {v(b)}]
  expect_near [dict get $found v(b)] 0.9 1e-6
  expect_error {spice_session::command $session "print v(nowhere)"} "*error*"
  spice_session::close_deck $session
}

check "ngspice errors among lines name where they came from" {
  spice_session::check {{Circuit: divider} {v(out) = 0.5}} "in a deck"
  expect_error {spice_session::check {{Circuit: divider} {Error: no such vector v(x)}} "in a deck"} \
    "*error in a deck: Error: no such vector*"
  expect_error {spice_session::check {{doAnalyses: TRAN:  Timestep too small}} "in a deck"} "*Timestep too small*"
  spice_session::check {{doAnalyses: pause requested}} "in a deck" {{doAnalyses: pause requested}}
}
