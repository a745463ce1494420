# noofuse_seq through the stock OpenROAD flow on sky130hd

set root [file dirname [file dirname [file normalize [info script]]]]

# Figures of a finished run, from the router's log and the slack report of final_timing.tcl
proc flow_figures {route_log slack_report} {
  set channel [open $route_log]
  set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
  close $channel
  if {![llength $counts]} {
    error "no violation count in $route_log"
  }
  set figures [dict create route_violations [lindex $counts end]]

  # each section holds the worst path of every path group
  set channel [open $slack_report]
  set sections {}
  set title ""
  foreach line [split [read $channel] \n] {
    if {[regexp {^== (.+)$} $line -> title]} {
      dict set sections $title {}
    } elseif {$title ne "" && [regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> slack]} {
      if {![string is double -strict $slack]} {
        error "slack '$slack' under '$title' in $slack_report is no number"
      }
      dict lappend sections $title $slack
    }
  }
  close $channel

  foreach corner {slow fast} {
    foreach check {setup hold} {
      set title "$check $corner"
      if {![dict exists $sections $title]} {
        error "no section '$title' in $slack_report"
      }
      set slacks [dict get $sections $title]
      if {![llength $slacks]} {
        error "no path under '$title' in $slack_report"
      }
      dict set figures ${check}_slack_${corner}_ns [tcl::mathfunc::min {*}$slacks]
    }
  }
  return $figures
}

proc run_flow {} {
  global root env
  if {![info exists env(FLOW_HOME)]} {
    error "FLOW_HOME is not set"
  }
  if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
  } else {
    set work [file join $root build flow]
  }

  # make skips a stage whose result exists, so every run starts from an empty tree
  foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
  }
  file mkdir $work

  set log [file join $work flow.log]
  set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
  if {[catch {exec {*}$make >& $log}]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-29 end] \n]
    error "the flow stopped, see $log"
  }

  set stage [file join sky130hd noofuse_seq base]
  set figures [flow_figures [file join $work logs $stage 5_2_route.log] \
    [file join $work reports $stage 6_noofuse_slack.rpt]]
  dict for {name value} $figures {
    puts "$name = $value"
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch run_flow message]} {
    puts stderr "flow: $message"
    exit 1
  }
}
