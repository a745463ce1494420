# Reference leg tap ratio on stand-in strings with known answers

source [file join $root benches lib spice_session.tcl]

proc ref_leg_taps_case {name lines} {
  return [measure_case $name ref_leg_taps_measure.spi $lines]
}

# sense follows the tap whose select is high
set ref_leg_taps_sense {Bsense sense 0 V = v(margin0) > 0.9 ? v(low) : (v(margin1) > 0.9 ? v(normal) : (v(margin2) > 0.9 ? v(top) : 0))}

proc ref_leg_taps_string {upper lower base {extra {}}} {
  global root ref_leg_taps_sense
  set lines [list ".param r_upper=$upper r_lower=$lower r_base=$base" \
    ".include [file join $root tests cases ref_leg_taps_leg.spi]" $ref_leg_taps_sense]
  return [concat $lines $extra]
}

# 50 uA: the low tap is at 25 mV and the normal tap at 75 mV, so normal_ohm is 1500
check "tap ratio error from a string 10% long above the normal tap" {
  set found [spice_session::values [ref_leg_taps_case ref_leg_taps_long [ref_leg_taps_string 2200 1000 500]] \
    {tap_ratio_error_pct normal_ohm}]
  expect_near [dict get $found tap_ratio_error_pct] 10 0.001
  expect_near [dict get $found normal_ohm] 1500 0.01
}

check "tap ratio error from a string 10% short above the normal tap" {
  set found [spice_session::values [ref_leg_taps_case ref_leg_taps_short [ref_leg_taps_string 1800 1000 500]] \
    {tap_ratio_error_pct normal_ohm}]
  expect_near [dict get $found tap_ratio_error_pct] -10 0.001
  expect_near [dict get $found normal_ohm] 1500 0.01
}

check "tap ratio error is zero for an exact 2 to 1 string whatever lies below the low tap" {
  set found [spice_session::values [ref_leg_taps_case ref_leg_taps_exact [ref_leg_taps_string 2000 1000 3000]] \
    {tap_ratio_error_pct normal_ohm}]
  expect_near [dict get $found tap_ratio_error_pct] 0 0.001
  expect_near [dict get $found normal_ohm] 4000 0.01
}

check "tap ratio with the low and normal selects swapped prints nothing" {
  set lines [list ".param r_upper=2000 r_lower=1000 r_base=500" \
    ".include [file join $root tests cases ref_leg_taps_leg.spi]" \
    {Bsense sense 0 V = v(margin1) > 0.9 ? v(low) : (v(margin0) > 0.9 ? v(normal) : (v(margin2) > 0.9 ? v(top) : 0))}]
  set output [ref_leg_taps_case ref_leg_taps_swapped $lines]
  expect_error {spice_session::values $output {tap_ratio_error_pct}} "*missing*"
  expect_error {spice_session::values $output {normal_ohm}} "*missing*"
}

check "tap ratio without a sense node prints nothing" {
  set lines [list ".param r_upper=2000 r_lower=1000 r_base=500" \
    ".include [file join $root tests cases ref_leg_taps_leg.spi]"]
  set output [ref_leg_taps_case ref_leg_taps_no_sense $lines]
  expect_error {spice_session::values $output {tap_ratio_error_pct}} "*missing*"
}

check "tap ratio with a failed operating point prints nothing" {
  set output [ref_leg_taps_case ref_leg_taps_failed_op \
    [ref_leg_taps_string 2000 1000 500 {"Vclash1 clash 0 1" "Vclash2 clash 0 2"}]]
  expect_error {spice_session::values $output {tap_ratio_error_pct}} "*missing*"
  expect_error {spice_session::values $output {normal_ohm}} "*missing*"
}

# the normal select is driven, but not by the source that the measurement moves
check "tap ratio without the normal select source prints nothing" {
  set lines [list \
    "Vccd vccd 0 1.8" "Vmargin0 margin0 0 1.8" "Vselect1 margin1 0 0" "Vmargin2 margin2 0 0" "Itop 0 top 50u" \
    "Rupper top normal 2000" "Rlower normal low 1000" "Rbase low 0 500" $ref_leg_taps_sense]
  set output [ref_leg_taps_case ref_leg_taps_no_select $lines]
  expect_error {spice_session::values $output {tap_ratio_error_pct}} "*missing*"
}
