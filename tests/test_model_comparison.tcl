# The model bench's comparison, with the core model standing in for the transistors

source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib trim_map.tcl]
source [file join $root benches lib model_session.tcl]
source [file join $root benches lib model_comparison.tcl]

set comparison_folder [file join $root build tests model_comparison]
file mkdir $comparison_folder
set comparison_compiled [model_session::compile $root $comparison_folder]

# Limits of a row in the locked table
proc locked_limits {row} {
  set channel [open [file join $::root signoff noofuse.limits.toml]]
  set text [read $channel]
  close $channel
  foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
    if {[regexp -line "^name = \"$row\"\$" $block]
        && [regexp -line {^min = (\S+)$} $block -> min] && [regexp -line {^max = (\S+)$} $block -> max]} {
      return [list $min $max]
    }
  }
  error "no row $row with a min and a max"
}

proc within {value limits} {
  lassign $limits min max
  return [expr {$value >= $min && $value <= $max}]
}

# A console with one case's parameters, calibrated on the cal channel
proc comparison_console {case} {
  global root comparison_compiled comparison_folder
  set console [model_session::open_console $comparison_compiled [file join $comparison_folder $case.log]]
  model_session::load $console [file join $root tests cases model_parameters_$case.txt]
  return $console
}

proc comparison_code {console} {
  return [trim_search::calibrate [list apply {{console code} {
    model_session::read $console 16 normal $code 2932.0
  }} $console]]
}

proc comparison_threshold {console margin code target {guess {}}} {
  return [trim_search::threshold [list model_session::read $console 0 $margin $code] \
    [expr {0.6 * $target}] [expr {1.6 * $target}] 0.02]
}

# Figures of the model case against the transistor case, as the model bench makes them, and the
# error of the model at its own code as the bench used to judge it
proc compare_cases {model_case transistor_case} {
  set model [comparison_console $model_case]
  set transistors [comparison_console $transistor_case]
  set status [catch {
    set code [comparison_code $transistors]
    set model_code [comparison_code $model]
    set figures [model_comparison::code_figures $code $model_code]
    set figures [dict merge $figures [model_comparison::figures $code \
      [list comparison_threshold $model] [list comparison_threshold $transistors]]]
    dict set figures own_code_error_pct [trim_search::error_pct \
      [comparison_threshold $model normal $model_code 3000.0] \
      [comparison_threshold $transistors normal $code 3000.0]]
  } message options]
  model_session::close_console $model
  model_session::close_console $transistors
  if {$status} {
    return -options $options $message
  }
  return $figures
}

check "model comparison of two equal cores reads zero at every code" {
  set figures [compare_cases ideal ideal]
  expect_equal [dict get $figures trim_code] 7
  expect_equal [dict get $figures trim_code_difference] 0
  foreach name {threshold_error_pct untrimmed_error_pct margin_low_error_pct margin_high_error_pct} {
    expect_near [dict get $figures $name] 0 1e-9
  }
}

# With the fuse output 8% low the threshold at a tap of T Ohm (gate included) is T 50/46 less the
# 100 Ohm mux, against T less 100 in the ideal core. Trimmed by itself the model lands two codes
# lower and within a step of the transistors' threshold, which is all the old row read.
proc ratio_low_error_pct {tap_ohm} {
  return [expr {(($tap_ohm * 50.0 / 46.0 - 100.0) / ($tap_ohm - 100.0) - 1.0) * 100.0}]
}

check "model with its mirror ratio 8% low fails the model_threshold row" {
  set limits [locked_limits model_threshold]
  set figures [compare_cases ratio_low ideal]
  expect_near [dict get $figures threshold_error_pct] [ratio_low_error_pct 3100.0] 0.05
  expect_equal [within [dict get $figures threshold_error_pct] $limits] 0
  expect_near [dict get $figures untrimmed_error_pct] [ratio_low_error_pct 3100.0] 0.05
  expect_near [dict get $figures margin_low_error_pct] [ratio_low_error_pct 1600.0] 0.05
  expect_near [dict get $figures margin_high_error_pct] [ratio_low_error_pct 6100.0] 0.05
  expect_equal [dict get $figures trim_code_difference] -2
  expect_equal [within [dict get $figures own_code_error_pct] $limits] 1
}

check "model comparison keeps the sign in both orders" {
  set figures [compare_cases ideal ratio_low]
  expect_near [dict get $figures threshold_error_pct] [expr {3000.0 / 3269.565 * 100.0 - 100.0}] 0.05
  expect_equal [dict get $figures trim_code_difference] 2
}

# made-up thresholds: the model 2% high at the low tap only
proc fake_threshold {skew margin code target {guess {}}} {
  set ohms [expr {$target * (1 + ($code - 7) / 22.0)}]
  if {$margin eq "low"} {
    set ohms [expr {$ohms * $skew}]
  }
  return $ohms
}

check "model comparison searches the mapped codes, each once a side" {
  expect_equal [model_comparison::points 9] {{threshold_error_pct normal 9} {untrimmed_error_pct normal 7} {margin_low_error_pct low 8} {margin_high_error_pct high 11}}
  expect_equal [model_comparison::points 0] {{threshold_error_pct normal 0} {untrimmed_error_pct normal 7} {margin_low_error_pct low 3} {margin_high_error_pct high 0}}
  set ::comparison_calls {}
  set figures [model_comparison::figures 7 \
    [list apply {{margin code target} {lappend ::comparison_calls $margin$code; fake_threshold 1.02 $margin $code $target}}] \
    [list fake_threshold 1.0]]
  expect_equal $::comparison_calls {normal7 low7 high7}
  expect_near [dict get $figures margin_low_error_pct] 2.0 1e-9
  expect_near [dict get $figures threshold_error_pct] 0 1e-9
  expect_near [dict get $figures transistor_threshold_ohm] 3000.0 1e-9
}

check "model comparison refuses a bad code or threshold" {
  expect_error {model_comparison::figures 16 {fake_threshold 1.0} {fake_threshold 1.0}} "trim code '16'*"
  expect_error {model_comparison::code_figures 7 x} "trim code 'x'*"
  expect_error {model_comparison::figures 7 {fake_threshold 1.0} {apply {{margin code target guess} {return 0}}}} \
    "transistor threshold '0' at the normal tap, code 7*"
  expect_error {model_comparison::figures 7 {apply {{margin code target} {return ""}}} {fake_threshold 1.0}} \
    "model threshold '' at the normal tap*"
}

# the ideal core's normal threshold at code 7 is 3000 Ohm
proc counted_search {console centre fractions} {
  return [trim_search::threshold [list apply {{console ohms} {
    incr ::comparison_reads
    model_session::read $console 0 normal 7 $ohms
  }} $console] [expr {[lindex $fractions 0] * $centre}] [expr {[lindex $fractions 1] * $centre}] 0.2]
}

check "search near a guess closes in five reads, and over the bracket when the guess is off" {
  set console [comparison_console ideal]
  set status [catch {
    set ::comparison_reads 0
    set near [model_comparison::search_near [list counted_search $console] 3030 1.03 3000 {0.6 1.6}]
    expect_near $near 3000 6
    expect_equal $::comparison_reads 5
    expect_equal [model_comparison::search_near [list counted_search $console] 3010 1.03 3000 {0.6 1.6}] $near
    foreach guess {2800 3200} {
      set ::comparison_reads 0
      expect_near [model_comparison::search_near [list counted_search $console] $guess 1.03 3000 {0.6 1.6}] 3000 6
      expect_equal $::comparison_reads [expr {5 + 1 + 9}]
    }
  } message options]
  model_session::close_console $console
  return -options $options $message
}

check "search near a guess passes on any other error" {
  expect_error {model_comparison::search_near {apply {{centre fractions} {error "ngspice stopped"}}} 3000 1.03 3000 {0.6 1.6}} \
    "ngspice stopped"
  expect_error {model_comparison::search_near {apply {{centre fractions} {
    error "threshold bisection not bracketed: reads blown at $centre Ohm"
  }}} 3000 1.03 2000 {0.6 1.6}} "*not bracketed: reads blown at 2000 Ohm"
}

proc counted_code_read {console code} {
  incr ::comparison_reads
  return [model_session::read $console 16 normal $code 2932.0]
}

check "calibration near a guess takes two reads when the guess is right, the full search when not" {
  set console [comparison_console ideal]
  set status [catch {
    set ::comparison_reads 0
    expect_equal [model_comparison::calibrate_near [list counted_code_read $console] 7] 7
    expect_equal $::comparison_reads 2
    set ::comparison_reads 0
    set full [trim_search::calibrate [list counted_code_read $console]]
    set full_reads $::comparison_reads
    foreach guess {6 8 0 {}} reads [list [expr {1 + $full_reads}] [expr {2 + $full_reads}] $full_reads $full_reads] {
      set ::comparison_reads 0
      expect_equal [model_comparison::calibrate_near [list counted_code_read $console] $guess] 7
      expect_equal $::comparison_reads $reads
    }
  } message options]
  model_session::close_console $console
  return -options $options $message
}

check "calibration near a guess fails where the full search can't bracket" {
  expect_error {model_comparison::calibrate_near {apply {code {return 1}}} 7} "*not bracketed: reads blown at code 15"
  expect_error {model_comparison::calibrate_near {apply {code {return 0}}} 7} "*not bracketed: reads intact at code 0"
}
