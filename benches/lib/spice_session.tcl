# ngspice in pipe mode, driven one command at a time

namespace eval spice_session {
  variable marker "@@noofuse-ready@@"
}

# A session on one deck, on one thread
proc spice_session::open_deck {deck log} {
  set channel [open [list |stdbuf -oL ngspice -p $deck 2>@1] r+]
  fconfigure $channel -buffering line -blocking 1 -translation lf
  set logfile [open $log w]
  set session [dict create channel $channel log $logfile]
  command $session "echo started"
  # CI runs many sessions at once
  command $session "set num_threads=1"
  return $session
}

# Sends one command and returns the lines it printed. An ngspice error, a missing vector, a stalled
# analysis, or a pipe that closes before the command is finished, is an error. Lines that match one
# of the expected patterns exactly (such as the note of a breakpoint's pause) are not.
proc spice_session::command {session text {expected {}}} {
  variable marker
  set channel [dict get $session channel]
  set logfile [dict get $session log]
  puts $logfile "> $text"
  puts $channel $text
  puts $channel "echo $marker"
  set lines {}
  while {1} {
    if {[gets $channel line] < 0} {
      flush $logfile
      error "ngspice stopped during '$text'"
    }
    puts $logfile $line
    if {$line eq $marker} break
    if {[regexp {^ngspice \d+ -> } $line]} continue
    lappend lines $line
  }
  flush $logfile
  check $lines "during '$text'" $expected
  return $lines
}

# An ngspice error among lines is an error that names where it came from. Lines that match one of
# the expected patterns exactly are not.
proc spice_session::check {lines where {expected {}}} {
  foreach line $lines {
    if {[lsearch -exact $expected [string trim $line]] >= 0} continue
    if {[regexp -nocase {^\s*(error|fatal)\b|\merror:|failed!|checkvalid|not available|timestep too small|doanalyses} $line]} {
      error "ngspice reported an error $where: $line"
    }
  }
}

proc spice_session::close_deck {session} {
  set channel [dict get $session channel]
  catch {puts $channel quit; flush $channel}
  catch {close $channel}
  close [dict get $session log]
}

# Values printed as "name = number" among lines. Every name asked for must appear once with a
# number; anything else is an error.
proc spice_session::values {lines names} {
  set found [dict create]
  foreach line $lines {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_().\[\]]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {$name in $names} {
        if {[dict exists $found $name]} {
          error "value '$name' printed twice"
        }
        if {![string is double -strict $value]} {
          error "value '$name' is not a number: '$value'"
        }
        dict set found $name $value
      }
    }
  }
  foreach name $names {
    if {![dict exists $found $name]} {
      error "value '$name' missing from the output"
    }
  }
  return $found
}
