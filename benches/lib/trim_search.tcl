# Trim code search and threshold bisection
#
# Both take a read command that is called with one argument (a code, or a fuse resistance) and
# returns 1 when the fuse reads blown and 0 when it reads intact. The read is assumed monotonic:
# a higher code raises the threshold, and a higher resistance reads blown.

namespace eval trim_search {}

# Lowest code whose threshold lies above the calibration resistor, so that the calibration
# channel reads intact. The ends are read only when the search closes on one of them, and a search
# that does not bracket the resistor is an error, never a code.
proc trim_search::calibrate {read {first 0} {last 15}} {
  set low $first
  set high $last
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[{*}$read $middle]} {
      set low $middle
    } else {
      set high $middle
    }
  }

  if {$high == $last && [{*}$read $last] != 0} {
    error "trim search not bracketed: reads blown at code $last"
  }
  if {$low == $first && [{*}$read $first] != 1} {
    error "trim search not bracketed: reads intact at code $first"
  }
  return $high
}

# Resistance at which the read turns from intact to blown, by geometric bisection between low and
# high until they are within resolution_pct of each other. Returns their geometric mean. The ends
# are read only when the search closes on one of them, and must then read intact at low and blown
# at high, so a part outside the bracket is an error.
proc trim_search::threshold {read low high resolution_pct} {
  if {!($low > 0 && $high > $low && $resolution_pct > 0)} {
    error "threshold bisection needs 0 < low < high and a positive resolution"
  }
  return [bisect $read $low $high $low $high $resolution_pct 2.0]
}

# The same search started in a narrow bracket, spread_pct either side of the expected threshold
# and clipped to low and high. When it closes on a narrow end, that end is read, and if the
# threshold lies beyond it the bracket steps outwards, first by the spread and then twice as far
# each time, reading only its new end, until it holds the threshold or reaches low or high. Only
# the wide ends can fail, as in threshold.
proc trim_search::threshold_near {read expected spread_pct low high resolution_pct} {
  if {!($low > 0 && $high > $low && $resolution_pct > 0 && $spread_pct > 0)} {
    error "threshold bisection needs 0 < low < high and a positive spread and resolution"
  }
  if {!([string is double -strict $expected] && $expected > 0)} {
    error "threshold bisection needs a positive expected threshold, not '$expected'"
  }
  set factor [expr {1.0 + $spread_pct / 100.0}]
  set lower [expr {max(min($expected / $factor, $high / $factor), $low)}]
  set upper [expr {min(max($expected * $factor, $low * $factor), $high)}]
  return [bisect $read $lower $upper $low $high $resolution_pct $factor]
}

# Bisection from lower and upper within the wide ends low and high, widening by factor, then its
# square and so on, from an end that the search closed on and that proved wrong. Where lower and
# upper are the wide ends already, no widening is possible and a wrong end is an error.
proc trim_search::bisect {read lower upper low high resolution_pct factor} {
  set lower_known 0
  set upper_known 0

  while {1} {
    while {($upper / $lower - 1.0) * 100.0 > $resolution_pct} {
      set middle [expr {sqrt($lower * $upper)}]
      if {[{*}$read $middle]} {
        set upper $middle
        set upper_known 1
      } else {
        set lower $middle
        set lower_known 1
      }
    }

    # below the bracket
    if {!$lower_known} {
      set lower_known 1
      if {[{*}$read $lower] != 0} {
        while {1} {
          if {$lower <= $low} {
            error "threshold bisection not bracketed: reads blown at $low Ohm"
          }
          set upper $lower
          set upper_known 1
          set lower [expr {max($lower / $factor, $low)}]
          set factor [expr {$factor * $factor}]
          if {[{*}$read $lower] == 0} break
        }
        continue
      }
    }

    # above the bracket
    if {!$upper_known} {
      set upper_known 1
      if {[{*}$read $upper] != 1} {
        while {1} {
          if {$upper >= $high} {
            error "threshold bisection not bracketed: reads intact at $high Ohm"
          }
          set lower $upper
          set lower_known 1
          set upper [expr {min($upper * $factor, $high)}]
          set factor [expr {$factor * $factor}]
          if {[{*}$read $upper] == 1} break
        }
        continue
      }
    }
    return [expr {sqrt($lower * $upper)}]
  }
}

# Error of a threshold from its target, in percent
proc trim_search::error_pct {threshold target} {
  return [expr {($threshold / double($target) - 1.0) * 100.0}]
}
