# Trim code search and threshold bisection
#
# Both take a read command that is called with one argument (a code, or a fuse resistance) and
# returns 1 when the fuse reads blown and 0 when it reads intact. The read is assumed monotonic:
# a higher code raises the threshold, and a higher resistance reads blown.

namespace eval trim_search {}

# Lowest code whose threshold lies above the calibration resistor, so that the calibration
# channel reads intact. A search that does not bracket the resistor is an error, never a code.
proc trim_search::calibrate {read {first 0} {last 15}} {
  if {[{*}$read $last] != 0} {
    error "trim search not bracketed: reads blown at code $last"
  }
  if {[{*}$read $first] != 1} {
    error "trim search not bracketed: reads intact at code $first"
  }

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
  set first $low
  set last $high

  while {($high / $low - 1.0) * 100.0 > $resolution_pct} {
    set middle [expr {sqrt($low * $high)}]
    if {[{*}$read $middle]} {
      set high $middle
    } else {
      set low $middle
    }
  }

  if {$low == $first && [{*}$read $first] != 0} {
    error "threshold bisection not bracketed: reads blown at $first Ohm"
  }
  if {$high == $last && [{*}$read $last] != 1} {
    error "threshold bisection not bracketed: reads intact at $last Ohm"
  }
  return [expr {sqrt($low * $high)}]
}

# Error of a threshold from its target, in percent
proc trim_search::error_pct {threshold target} {
  return [expr {($threshold / double($target) - 1.0) * 100.0}]
}
