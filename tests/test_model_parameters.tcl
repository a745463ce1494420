# Core model parameter extraction against made-up block runs with known answers

source [file join $root benches lib model_parameters.tcl]

check "line fit recovers slope and intercept" {
  lassign [model_parameters::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
  expect_near $slope 2 1e-12
  expect_near $intercept 1 1e-12
}

check "line fit refuses one point, unequal lists and one x" {
  expect_error {model_parameters::line_fit {1} {2}} "*two or more points*"
  expect_error {model_parameters::line_fit {1 2 3} {2 3}} "*two or more points*"
  expect_error {model_parameters::line_fit {1 1} {2 3}} "*two or more x values"
  expect_error {model_parameters::line_fit {1 2} {2 nan}} "*not a number"
}

check "interpolation between points and outside them" {
  expect_near [model_parameters::interpolate {0.1 0.2 0.4} {10 20 60} 0.3] 40 1e-9
  expect_error {model_parameters::interpolate {0.1 0.2} {10 20} 0.3} "*outside*"
  expect_error {model_parameters::interpolate {0.2 0.1} {10 20} 0.15} "*rising*"
}

# 50 uA at 0.3 V, falling 0.5 uA a volt
proc falling_output {slope_us} {
  set volts {0.0 0.1 0.2 0.3 0.4 0.5 0.6}
  set amps [lmap volt $volts {expr {50e-6 + $slope_us * 1e-6 * ($volt - 0.3)}}]
  return [model_parameters::mirror_output $volts $amps]
}

check "mirror output current at 0.3 V and its conductance" {
  set output [falling_output -0.5]
  expect_near [dict get $output current_ua] 50 1e-9
  expect_near [dict get $output conductance_us] 0.5 1e-9
}

check "mirror output conductance follows the sign of the slope" {
  expect_near [dict get [falling_output 0.5] conductance_us] -0.5 1e-9
}

check "mirror output refuses a current that flows the wrong way or is missing" {
  expect_error {model_parameters::mirror_output {0.0 0.3 0.6} {5e-5 -5e-5 5e-5}} "*not a positive number"
  expect_error {model_parameters::mirror_output {0.0 0.3 0.6} {5e-5 {} 5e-5}} "*not a positive number"
}

# channel of 30 Ohm at 0 V rising 60 Ohm a volt, at 50 uA
check "mux resistance at 0 V and its slope" {
  set pins {0.0 0.2 0.4 0.6}
  set amps {50e-6 50e-6 50e-6 50e-6}
  set coms [lmap pin $pins {expr {$pin + 50e-6 * (30 + 60 * $pin)}}]
  set mux [model_parameters::mux_resistance $pins $coms $amps]
  expect_near [dict get $mux mux_ohm] 30 1e-6
  expect_near [dict get $mux mux_ohm_per_volt] 60 1e-6
}

check "mux resistance refuses com below the pin and a short list" {
  expect_error {model_parameters::mux_resistance {0.1 0.2} {0.09 0.21} {5e-5 5e-5}} "*do not flow into the pin"
  expect_error {model_parameters::mux_resistance {0.1 0.2} {0.11 0.21} {5e-5}} "*at each point"
}

# gate 40 Ohm, unit 136.4 Ohm
proc string_tap {margin code} {
  set units [expr {[dict get {low 4 normal 15 high 37} $margin] + $code}]
  return [list $margin $code [expr {40 + 136.4 * $units}]]
}

check "string fit recovers unit and gate resistance" {
  set taps [lmap point {{low 7} {normal 0} {normal 7} {normal 15} {high 7}} {string_tap {*}$point}]
  set string [model_parameters::string_fit $taps]
  expect_near [dict get $string unit_ohm] 136.4 1e-6
  expect_near [dict get $string gate_ohm] 40 1e-6
}

check "string fit counts the taps from trim0: low 11, normal 22 and top 44 units at code 7" {
  set string [model_parameters::string_fit [list {low 7 1500} {normal 7 3000} {high 7 6000}]]
  expect_near [dict get $string unit_ohm] [expr {1500.0 / 11}] 1e-6
  expect_near [dict get $string gate_ohm] 0 1e-6
}

check "string fit refuses a bad tap, code or order" {
  expect_error {model_parameters::string_fit {{middle 7 2000} {normal 7 3000}}} "no tap named middle"
  expect_error {model_parameters::string_fit {{low 16 2000} {normal 7 3000}}} "*code 16*"
  expect_error {model_parameters::string_fit {{low 7 3000} {normal 7 1500}}} "*do not rise*"
  expect_error {model_parameters::string_fit {{low 7} {normal 7 3000}}} "*not a margin, a code and a resistance"
}

check "worst is the largest in either order" {
  expect_equal [model_parameters::worst {3.5 5.25}] 5.25
  expect_equal [model_parameters::worst {5.25 3.5}] 5.25
  expect_equal [model_parameters::worst {-2 -7}] -2
  expect_error {model_parameters::worst {}} "no values*"
  expect_error {model_parameters::worst {3 x}} "*not a number"
}

proc complete_parameters {} {
  set parameters [dict create]
  set value 1
  foreach name $model_parameters::names {
    dict set parameters $name [incr value]
  }
  return $parameters
}

check "parameter file holds every name once, in order" {
  set path [file join $root build tests model_written.txt]
  file mkdir [file dirname $path]
  model_parameters::write_file $path [complete_parameters] "test"
  set channel [open $path]
  set lines [split [string trim [read $channel]] \n]
  close $channel
  expect_equal [llength $lines] 16
  expect_equal [lindex $lines 1 0] supply_v
  expect_equal [lindex $lines end 0] settle_ns
  expect_equal [lindex $lines end 1] 16
}

check "parameter file refuses a missing, unknown or garbled parameter" {
  set path [file join $root build tests model_refused.txt]
  expect_error {model_parameters::write_file $path [dict remove [complete_parameters] wake_ns] "test"} \
    "model parameter wake_ns is missing"
  expect_error {model_parameters::write_file $path [dict merge [complete_parameters] {gain 3}] "test"} \
    "unknown model parameter gain"
  expect_error {model_parameters::write_file $path [dict merge [complete_parameters] {unit_ohm 136Ohm}] "test"} \
    "*not a number"
}
