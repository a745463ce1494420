# The model's thresholds against the transistors' at the codes a trimmed part applies

namespace eval model_comparison {
  variable targets [dict create low 1500.0 normal 3000.0 high 6000.0]
  variable nominal_code 7
}

# Figures compared, each as {name margin code}, from the transistors' calibration code
proc model_comparison::points {code} {
  variable nominal_code
  return [list \
    [list threshold_error_pct normal $code] \
    [list untrimmed_error_pct normal $nominal_code] \
    [list margin_low_error_pct low [trim_map::code low $code]] \
    [list margin_high_error_pct high [trim_map::code high $code]]]
}

proc model_comparison::positive {side ohms margin code} {
  if {![string is double -strict $ohms] || !($ohms > 0)} {
    error "$side threshold '$ohms' at the $margin tap, code $code, is not a positive number"
  }
}

proc model_comparison::code {value} {
  if {![string is integer -strict $value] || $value < 0 || $value > 15} {
    error "trim code '$value' is not one of 0 to 15"
  }
  return $value
}

# The model's own calibration against the transistors'
proc model_comparison::code_figures {code model_code} {
  return [dict create trim_code [code $code] model_trim_code [code $model_code] \
    trim_code_difference [expr {$model_code - $code}]]
}

# Thresholds from a command for each side, called with a margin, a code and that margin's target
# and returning Ohm. The transistors' command gets the model's threshold as a fifth argument, to
# search near it first. Both sides are searched at the transistors' code and the codes mapped from
# it, never at the model's own code, because a model trimmed by itself lands within a step of the
# calibration resistor whatever its error.
proc model_comparison::figures {code model_threshold transistor_threshold} {
  variable targets
  code $code
  set figures [dict create]

  # each tap and code searched once a side
  set searched [dict create]
  foreach point [points $code] {
    lassign $point name margin applied
    if {![dict exists $searched $margin $applied]} {
      set target [dict get $targets $margin]
      set model_ohm [{*}$model_threshold $margin $applied $target]
      positive model $model_ohm $margin $applied
      set transistor_ohm [{*}$transistor_threshold $margin $applied $target $model_ohm]
      positive transistor $transistor_ohm $margin $applied
      dict set searched $margin $applied [list $model_ohm $transistor_ohm]
    }
    lassign [dict get $searched $margin $applied] model_ohm transistor_ohm
    dict set figures $name [trim_search::error_pct $model_ohm $transistor_ohm]
    if {$name eq "threshold_error_pct"} {
      dict set figures model_threshold_ohm $model_ohm
      dict set figures transistor_threshold_ohm $transistor_ohm
    }
  }
  return $figures
}

# A threshold searched first within span of a guess and, if it lies outside, over the whole bracket
# about the target. The search command is called with a centre and a bracket as fractions of it.
# The centre is the guess moved to the nearest point target * span^(n/16), so that after five
# halvings the answer falls on points fixed to the target and does not follow the guess.
proc model_comparison::search_near {search guess span target bracket} {
  set centre [expr {$target * $span ** (round(16.0 * log(double($guess) / $target) / log($span)) / 16.0)}]
  if {![catch {{*}$search $centre [list [expr {1.0 / $span}] $span]} ohms]} {
    return $ohms
  }
  if {![string match "*not bracketed*" $ohms]} {
    error $ohms
  }
  return [{*}$search $target $bracket]
}

# The calibration code, tried first at a guess: the guess is the code when it reads intact and the
# code below it reads blown, as the full search would find on a monotonic part. Otherwise the full
# search runs, and fails as it does on a part that it can't bracket.
proc model_comparison::calibrate_near {read guess} {
  if {[string is integer -strict $guess] && $guess >= 1 && $guess <= 15
      && [{*}$read $guess] == 0 && [{*}$read [expr {$guess - 1}]] == 1} {
    return $guess
  }
  return [trim_search::calibrate $read]
}
