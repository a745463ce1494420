# Decisions and threshold shift of a short read, from the levels that history_measure.spi prints

namespace eval history {
  variable names {strobe com sense setp_b setn_b cmp}
}

# Levels of one strobe, keyed by name without the bit number
proc history::levels {lines bit} {
  variable names
  set found [spice_session::values $lines [lmap name $names {string cat $name $bit}]]
  return [dict create {*}[concat {*}[lmap name $names {list $name [dict get $found $name$bit]}]]]
}

# Bit errors against the expected bits, bit 0 first. A strobe that is missing or made no decision
# of its own counts as an error, and its reason goes to the notes.
proc history::bit_errors {lines expected notes_name} {
  upvar 1 $notes_name notes
  set notes {}
  set supply [dict get [spice_session::values $lines supply] supply]
  set errors 0
  set bit 0
  foreach want $expected {
    if {[catch {
      set levels [levels $lines $bit]
      strobe_decision::classify [dict get $levels setp_b] [dict get $levels setn_b] [dict get $levels cmp] $supply
    } decision]} {
      lappend notes "bit $bit: $decision"
      incr errors
    } elseif {$decision != $want} {
      lappend notes "bit $bit: read $decision, want $want"
      incr errors
    }
    incr bit
  }
  return $errors
}

# Threshold shift in percent that the open fuse causes, from the same fuse read after an open fuse
# and after an intact one. com over sense scales with the fuse, so a ratio x% higher after the open
# fuse moves the threshold x% down. pairs lists open and intact bits; the largest shift is returned.
proc history::shift_pct {lines pairs} {
  set worst 0.0
  foreach {open_bit intact_bit} $pairs {
    set open [levels $lines $open_bit]
    set intact [levels $lines $intact_bit]
    foreach levels [list $open $intact] {
      if {!([dict get $levels sense] > 0)} {
        error "sense at or below 0 V ahead of a strobe"
      }
    }
    set ratio_open [expr {[dict get $open com] / [dict get $open sense]}]
    set ratio_intact [expr {[dict get $intact com] / [dict get $intact sense]}]
    set shift [expr {($ratio_intact / $ratio_open - 1.0) * 100.0}]
    if {abs($shift) >= abs($worst)} {
      set worst $shift
    }
  }
  return $worst
}
