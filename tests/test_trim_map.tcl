# Margin trim map: the table against its rule, and the sequencer's package against the bench's table

source [file join $root benches lib trim_map.tcl]

# 7 + (K - 7)/2 rounded away from 7, and 7 + 2(K - 7) clamped to 0..15
proc rule_low {trim} {
  set half [expr {($trim - 7) / 2.0}]
  set away [expr {$half < 0 ? -ceil(-$half) : ceil($half)}]
  return [expr {7 + int($away)}]
}

proc rule_high {trim} {
  return [expr {max(0, min(15, 7 + 2 * ($trim - 7)))}]
}

check "trim map follows its rule at every code" {
  for {set trim 0} {$trim < 16} {incr trim} {
    expect_equal [trim_map::code low $trim] [rule_low $trim]
    expect_equal [trim_map::code high $trim] [rule_high $trim]
    expect_equal [trim_map::code normal $trim] $trim
  }
}

check "trim map known codes each side of 7" {
  expect_equal [trim_map::code low 0] 3
  expect_equal [trim_map::code low 6] 6
  expect_equal [trim_map::code low 8] 8
  expect_equal [trim_map::code low 15] 11
  expect_equal [trim_map::code high 4] 1
  expect_equal [trim_map::code high 8] 9
  expect_equal [trim_map::code high 12] 15
}

check "trim map refuses a code or margin it does not know" {
  expect_error {trim_map::code low 16} "*not one of 0 to 15*"
  expect_error {trim_map::code low -1} "*not one of 0 to 15*"
  expect_error {trim_map::code low seven} "*not one of 0 to 15*"
  expect_error {trim_map::code calibration 7} "*no margin named*"
}

check "sequencer package holds the bench's table" {
  set source [open [file join $root rtl noofuse_pkg.sv]]
  set text [read $source]
  close $source
  foreach {function margin} {low_margin_code low high_margin_code high} {
    set found 0
    foreach {line trim code} [regexp -all -inline "4'd(\\d+)\\s*:\\s*$function = 4'd(\\d+);" $text] {
      expect_equal $code [trim_map::code $margin $trim]
      incr found
    }
    expect_equal $found 16
  }
}
