# The core model in Icarus, driven one read at a time through its console

namespace eval model_session {
  variable margins [dict create low 0 normal 1 high 2]
}

proc model_session::compile {root folder} {
  set compiled [file join $folder model_console]
  exec iverilog -g2012 -o $compiled [file join $root model noofuse_core_model.sv] \
    [file join $root model noofuse_core_model_console.sv] 2>@1
  return $compiled
}

proc model_session::open_console {compiled log} {
  set channel [open [list |vvp -n $compiled 2>@1] r+]
  fconfigure $channel -buffering line -blocking 1 -translation lf
  return [dict create channel $channel log [open $log w]]
}

# Sends one command and returns the lines printed before "ready". A console that stops first, on a
# fatal error for example, is an error that quotes its last lines.
proc model_session::command {session text} {
  set channel [dict get $session channel]
  set logfile [dict get $session log]
  puts $logfile "> $text"
  puts $channel $text
  set lines {}
  while {1} {
    if {[gets $channel line] < 0} {
      flush $logfile
      error "core model stopped during '$text': [join [lrange $lines end-2 end] { / }]"
    }
    puts $logfile $line
    if {$line eq "ready"} break
    lappend lines $line
  }
  flush $logfile
  return $lines
}

proc model_session::load {session file} {
  command $session "parameters $file"
}

# One strobe: 1 when the fuse reads blown, 0 when intact; an unknown cmp is an error
proc model_session::read {session channel margin code ohms} {
  variable margins
  if {![dict exists $margins $margin]} {
    error "no margin named $margin"
  }
  set lines [command $session [format "read %d %d %d %.6g" $channel [dict get $margins $margin] $code $ohms]]
  set decisions [lsearch -all -inline -regexp $lines {^cmp = }]
  if {[llength $decisions] != 1 || ![regexp {^cmp = ([01])$} [lindex $decisions 0] -> value]} {
    error "core model gave no decision at channel $channel, $margin tap, code $code, $ohms Ohm: [join $lines { / }]"
  }
  return $value
}

proc model_session::close_console {session} {
  set channel [dict get $session channel]
  catch {puts $channel quit; flush $channel}
  catch {close $channel}
  close [dict get $session log]
}
