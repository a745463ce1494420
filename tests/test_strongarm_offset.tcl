# Comparator offset bisection against reads with known offsets

source [file join $root benches lib strongarm_offset.tcl]

# A comparator that reads 1 once inp is higher than inn by its offset
proc fake_offset_read {offset difference} {
  incr ::reads
  return [expr {$difference > $offset ? 1 : 0}]
}

check "offset lands within the resolution, either sign" {
  set ::reads 0
  expect_near [strongarm_offset::bisect {fake_offset_read 0.0037} -0.04 0.04 10e-6] 0.0037 10e-6
  expect_equal $::reads 13
  expect_near [strongarm_offset::bisect {fake_offset_read -0.0052} -0.04 0.04 10e-6] -0.0052 10e-6
}

check "a larger offset gives the larger figure, in both orders" {
  set small [strongarm_offset::bisect {fake_offset_read 0.002} -0.04 0.04 10e-6]
  set large [strongarm_offset::bisect {fake_offset_read 0.004} -0.04 0.04 10e-6]
  expect_equal [expr {$large > $small}] 1
  expect_near [expr {$large / $small}] 2.0 0.02
  set small [strongarm_offset::bisect {fake_offset_read -0.002} -0.04 0.04 10e-6]
  set large [strongarm_offset::bisect {fake_offset_read -0.004} -0.04 0.04 10e-6]
  expect_near [expr {$large / $small}] 2.0 0.02
}

check "an offset outside the bracket fails" {
  expect_error {strongarm_offset::bisect {fake_offset_read 0.05} -0.04 0.04 10e-6} "*not bracketed: reads 0 at 0.04 V"
  expect_error {strongarm_offset::bisect {fake_offset_read -0.05} -0.04 0.04 10e-6} "*not bracketed: reads 1 at -0.04 V"
}

check "a read with the sense swapped fails" {
  expect_error {strongarm_offset::bisect {apply {{difference} {expr {$difference < 0.001}}}} -0.04 0.04 10e-6} "*not bracketed*"
}

check "a read that is not 0 or 1 fails" {
  expect_error {strongarm_offset::bisect {apply {{difference} {return ""}}} -0.04 0.04 10e-6} "*gave '', not 0 or 1"
  expect_error {strongarm_offset::bisect {apply {{difference} {return "x"}}} -0.04 0.04 10e-6} "*gave 'x', not 0 or 1"
}

check "a garbled bracket or resolution fails" {
  expect_error {strongarm_offset::bisect {fake_offset_read 0} 0.04 -0.04 10e-6} "*low < high*"
  expect_error {strongarm_offset::bisect {fake_offset_read 0} -0.04 0.04 0} "*positive resolution"
  expect_error {strongarm_offset::bisect {fake_offset_read 0} -0.04 abc 10e-6} "*needs numbers, got 'abc'"
  expect_error {strongarm_offset::bisect {fake_offset_read 0} {} 0.04 10e-6} "*needs numbers, got ''"
}

check "inputs split the difference about the common mode" {
  lassign [strongarm_offset::inputs 0.15 0.004] inp inn
  expect_near $inp 0.152 1e-12
  expect_near $inn 0.148 1e-12
  lassign [strongarm_offset::inputs 0.15 -0.004] inp inn
  expect_near $inp 0.148 1e-12
  expect_near $inn 0.152 1e-12
}
