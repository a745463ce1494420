# Comparator input offset by bisection on the differential input

namespace eval strongarm_offset {}

# Differential input, in V, at which the decision turns from 0 to 1, by bisection between low and
# high until they are within resolution of each other. The read command is called with one
# difference (inp minus inn) and returns the decision, 1 when inp reads higher. The ends are read
# only when the search closes on one of them, and must then read 0 at low and 1 at high.
proc strongarm_offset::bisect {read low high resolution} {
  foreach value [list $low $high $resolution] {
    if {![string is double -strict $value]} {
      error "offset bisection needs numbers, got '$value'"
    }
  }
  if {!($high > $low && $resolution > 0)} {
    error "offset bisection needs low < high and a positive resolution"
  }
  set first $low
  set last $high

  while {$high - $low > $resolution} {
    set middle [expr {($low + $high) / 2.0}]
    set decision [{*}$read $middle]
    if {$decision eq "1"} {
      set high $middle
    } elseif {$decision eq "0"} {
      set low $middle
    } else {
      error "offset read at [format %.6g $middle] V gave '$decision', not 0 or 1"
    }
  }

  if {$low == $first && [{*}$read $first] ne "0"} {
    error "offset bisection not bracketed: reads 1 at [format %.6g $first] V"
  }
  if {$high == $last && [{*}$read $last] ne "1"} {
    error "offset bisection not bracketed: reads 0 at [format %.6g $last] V"
  }
  return [expr {($low + $high) / 2.0}]
}

# Input voltages for a common mode and a difference, inp first
proc strongarm_offset::inputs {common difference} {
  return [list [expr {$common + $difference / 2.0}] [expr {$common - $difference / 2.0}]]
}
