# Capacitance on com and sense, measured on stand-in cores with known capacitors

source [file join $root benches lib spice_session.tcl]

proc core_caps_case {name lines} {
  return [measure_case $name core_caps_measure.spi $lines]
}

proc core_caps_stand_in {com com_pin sense sense_pin {switch_ohm 150} {extra {}}} {
  global root
  set lines [list \
    ".param c_com=$com c_com_pin=$com_pin c_sense=$sense c_sense_pin=$sense_pin r_switch=$switch_ohm" \
    ".include [file join $root tests cases core_caps_core.spi]" \
    "Icom 0 xcore.com dc 0 ac 0" "Isense 0 xcore.sense dc 0 ac 0"]
  return [concat $lines $extra]
}

set core_caps_figures {com_ff sense_ff mismatch_pct}

check "core caps: com 500 fF and sense 520 fF, each with a part behind its switch" {
  set found [spice_session::values [core_caps_case core_caps_known [core_caps_stand_in 400f 100f 300f 220f]] \
    $core_caps_figures]
  expect_near [dict get $found com_ff] 500 5
  expect_near [dict get $found sense_ff] 520 5.2
  expect_near [dict get $found mismatch_pct] -4.0 0.05
}

check "core caps: the same loads the other way round give the opposite sign" {
  set found [spice_session::values [core_caps_case core_caps_swapped [core_caps_stand_in 300f 220f 400f 100f]] \
    $core_caps_figures]
  expect_near [dict get $found com_ff] 520 5.2
  expect_near [dict get $found sense_ff] 500 5
  expect_near [dict get $found mismatch_pct] 4.0 0.05
}

check "core caps: sense at twice com reads a 100% mismatch" {
  set found [spice_session::values [core_caps_case core_caps_double [core_caps_stand_in 400f 100f 800f 200f]] \
    $core_caps_figures]
  expect_near [dict get $found com_ff] 500 5
  expect_near [dict get $found sense_ff] 1000 10
  expect_near [dict get $found mismatch_pct] -100 1
}

check "core caps: a capacitor behind 100 MOhm is no plain capacitance and prints nothing" {
  set output [core_caps_case core_caps_series [core_caps_stand_in 400f 100f 300f 220f 100meg]]
  expect_error {spice_session::values $output {com_ff}} "*missing*"
  expect_error {spice_session::values $output {mismatch_pct}} "*missing*"
}

check "core caps: a core without a sense net prints nothing" {
  set lines [list ".param c_com=400f c_com_pin=100f" \
    ".subckt core_stand_in vdda" "Rcom com 0 3k" "Ccom com 0 500f" ".ends core_stand_in" \
    "Vdda vdda 0 1.8" "Xcore vdda core_stand_in" \
    "Icom 0 xcore.com dc 0 ac 0" "Isense 0 xcore.sense dc 0 ac 0"]
  set output [core_caps_case core_caps_no_sense $lines]
  expect_error {spice_session::values $output {com_ff}} "*missing*"
  expect_error {spice_session::values $output {mismatch_pct}} "*missing*"
}

check "core caps: without the sense current source prints nothing" {
  set lines [lrange [core_caps_stand_in 400f 100f 300f 220f] 0 2]
  set output [core_caps_case core_caps_no_source $lines]
  expect_error {spice_session::values $output {sense_ff}} "*missing*"
  expect_error {spice_session::values $output {mismatch_pct}} "*missing*"
}

check "core caps: a failed operating point prints nothing" {
  set output [core_caps_case core_caps_failed_op \
    [core_caps_stand_in 400f 100f 300f 220f 150 {"Vclash1 clash 0 1" "Vclash2 clash 0 2"}]]
  expect_error {spice_session::values $output {com_ff}} "*missing*"
  expect_error {spice_session::values $output {mismatch_pct}} "*missing*"
}
