# Counts printed by the sequencer benches

namespace eval sequencer_report {}

# The value of a "NAME = N" line. A line that starts with the name in any other form, a second
# value or none at all is an error, so a bench that crashed or printed garbage never passes.
proc sequencer_report::value {text name} {
  set values {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {![regexp "^${name}\\M" $line]} {
      continue
    }
    if {![regexp "^${name} = (\\d+)\$" $line -> digits]} {
      error "garbled $name line: '$line'"
    }
    lappend values [scan $digits %d]
  }
  if {[llength $values] == 0} {
    error "no $name count"
  }
  if {[llength $values] > 1} {
    error "$name printed [llength $values] times"
  }
  return [lindex $values 0]
}

# A count that must agree with the FAIL lines printed above it, one for each thing counted
proc sequencer_report::count {text name} {
  set count [value $text $name]
  set lines [llength [lsearch -all -regexp [split $text \n] {^\s*FAIL\M}]]
  if {$lines != $count} {
    error "$name is $count, but the bench printed $lines FAIL lines"
  }
  return $count
}
