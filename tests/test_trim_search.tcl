# Trim code search and threshold bisection against reads with known answers

source [file join $root benches lib trim_search.tcl]

# A part whose threshold is base + step * code, read against a fixed resistor
proc fake_code_read {base step resistor code} {
  incr ::reads
  return [expr {$resistor > $base + $step * $code}]
}

proc fake_fuse_read {threshold ohms} {
  incr ::reads
  return [expr {$ohms > $threshold}]
}

check "calibrate finds the lowest code above the resistor" {
  # thresholds 2055 + 135 k: code 7 gives 3000, code 6 gives 2865, so 2932 needs code 7
  set ::reads 0
  expect_equal [trim_search::calibrate {fake_code_read 2055 135 2932}] 7
  expect_equal $::reads 4
}

check "calibrate at both ends of the range, reading the end it closes on" {
  set ::reads 0
  expect_equal [trim_search::calibrate {fake_code_read 2800 135 2932}] 1
  expect_equal $::reads 4
  set ::reads 0
  expect_equal [trim_search::calibrate {fake_code_read 1000 135 2932}] 15
  expect_equal $::reads 5
}

check "calibrate moves the right way when the part is low or high" {
  set low_part [trim_search::calibrate {fake_code_read 1900 135 2932}]
  set high_part [trim_search::calibrate {fake_code_read 2300 135 2932}]
  expect_equal [expr {$low_part > $high_part}] 1
  expect_equal $low_part 8
  expect_equal $high_part 5
}

check "calibrate refuses a resistor above the range" {
  expect_error {trim_search::calibrate {fake_code_read 800 135 2932}} "*not bracketed: reads blown at code 15"
}

check "calibrate refuses a resistor below the range" {
  expect_error {trim_search::calibrate {fake_code_read 3000 135 2932}} "*not bracketed: reads intact at code 0"
}

check "threshold lands within the resolution" {
  set ::reads 0
  set found [trim_search::threshold {fake_fuse_read 3210} 1800 4800 0.2]
  expect_near $found 3210 [expr {3210 * 0.001}]
  expect_equal $::reads 9
}

check "threshold near either end of the bracket" {
  expect_near [trim_search::threshold {fake_fuse_read 1810} 1800 4800 0.2] 1810 2.0
  expect_near [trim_search::threshold {fake_fuse_read 4790} 1800 4800 0.2] 4790 5.0
}

check "threshold refuses an unbracketed part" {
  expect_error {trim_search::threshold {fake_fuse_read 1700} 1800 4800 0.2} "*reads blown at 1800 Ohm"
  expect_error {trim_search::threshold {fake_fuse_read 5000} 1800 4800 0.2} "*reads intact at 4800 Ohm"
}

check "threshold reads an end only when the search closes on it" {
  set ::reads 0
  expect_near [trim_search::threshold {fake_fuse_read 4799} 1800 4800 0.2] 4799 5.0
  expect_equal $::reads 10
}

check "threshold refuses a garbled bracket" {
  expect_error {trim_search::threshold {fake_fuse_read 3000} 4800 1800 0.2} "*needs 0 < low < high*"
  expect_error {trim_search::threshold {fake_fuse_read 3000} 1800 4800 0} "*needs 0 < low < high*"
}

check "a narrow search lands within the resolution in fewer reads" {
  set ::reads 0
  expect_near [trim_search::threshold_near {fake_fuse_read 3050} 3000 5 1800 4800 0.2] 3050 3.05
  expect_equal $::reads 6
  set ::reads 0
  expect_near [trim_search::threshold_near {fake_fuse_read 2950} 3000 5 1800 4800 0.2] 2950 2.95
  expect_equal $::reads 6
}

check "the trim bench's spreads take 6, 4 and 5 reads" {
  foreach {spread reads} {6.5 6 1.6 4 3.2 5} {
    set ::reads 0
    expect_near [trim_search::threshold_near {fake_fuse_read 3010} 3000 $spread 1800 4800 0.2] 3010 3.01
    expect_equal $::reads $reads
  }
}

check "a narrow search widens past either narrow end" {
  set ::reads 0
  expect_near [trim_search::threshold_near {fake_fuse_read 3400} 3000 3 1800 4800 0.2] 3400 3.4
  expect_equal $::reads 15
  set ::reads 0
  expect_near [trim_search::threshold_near {fake_fuse_read 3100} 3000 3 1800 4800 0.2] 3100 3.1
  expect_equal $::reads 11
  expect_near [trim_search::threshold_near {fake_fuse_read 2600} 3000 3 1800 4800 0.2] 2600 2.6
  expect_near [trim_search::threshold_near {fake_fuse_read 3092} 3000 3 1800 4800 0.2] 3092 3.1
  expect_near [trim_search::threshold_near {fake_fuse_read 2913} 3000 3 1800 4800 0.2] 2913 2.9
}

check "a narrow search reaches the wide ends" {
  expect_near [trim_search::threshold_near {fake_fuse_read 4790} 3000 3 1800 4800 0.2] 4790 5.0
  expect_near [trim_search::threshold_near {fake_fuse_read 1810} 3000 3 1800 4800 0.2] 1810 2.0
  expect_near [trim_search::threshold_near {fake_fuse_read 4000} 6000 3 1800 4800 0.2] 4000 4.0
}

check "a narrow search refuses a part outside the wide bracket" {
  expect_error {trim_search::threshold_near {fake_fuse_read 1700} 3000 3 1800 4800 0.2} "*reads blown at 1800 Ohm"
  expect_error {trim_search::threshold_near {fake_fuse_read 5000} 3000 3 1800 4800 0.2} "*reads intact at 4800 Ohm"
}

check "a narrow search refuses garbled settings" {
  expect_error {trim_search::threshold_near {fake_fuse_read 3000} 3000 0 1800 4800 0.2} "*positive spread*"
  expect_error {trim_search::threshold_near {fake_fuse_read 3000} 3000 3 4800 1800 0.2} "*needs 0 < low < high*"
  expect_error {trim_search::threshold_near {fake_fuse_read 3000} -3000 3 1800 4800 0.2} "*positive expected*"
  expect_error {trim_search::threshold_near {fake_fuse_read 3000} {} 3 1800 4800 0.2} "*positive expected*"
}

check "error sign and size" {
  expect_near [trim_search::error_pct 3300 3000] 10.0 1e-9
  expect_near [trim_search::error_pct 2700 3000] -10.0 1e-9
  expect_near [trim_search::error_pct 1500 1500] 0.0 1e-9
}
