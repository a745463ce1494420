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

  # each section holds the worst path of every path group, and check_setup its warnings
  set channel [open $slack_report]
  set sections {}
  set title ""
  set warnings {}
  set listing 0
  foreach line [split [read $channel] \n] {
    if {[regexp {^== (.+)$} $line -> title]} {
      dict set sections $title {}
    } elseif {$title eq "check_setup"} {
      if {[regexp {^Warning: There (?:is|are) (\d+) (.+)\.$} $line -> count what]} {
        lappend warnings $what $count
        set listing 1
      } elseif {$listing && [regexp {^\s+\S} $line]} {
        continue
      } elseif {[string trim $line] ne ""} {
        error "unread line under 'check_setup' in $slack_report: '$line'"
      }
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

  # check_setup must be there and closed, since a clean one prints nothing
  set titles [dict keys $sections]
  set opened [lsearch -exact $titles check_setup]
  if {$opened < 0} {
    error "no section 'check_setup' in $slack_report"
  }
  if {[lindex $titles [expr {$opened + 1}]] ne "end"} {
    error "section 'check_setup' in $slack_report is not closed by 'end'"
  }
  set unconstrained 0
  set other 0
  foreach {what count} $warnings {
    if {[regexp {^unconstrained endpoints?$} $what]} {
      incr unconstrained $count
    } else {
      incr other $count
    }
  }
  dict set figures unconstrained_endpoints $unconstrained
  dict set figures timing_check_warnings $other
  return $figures
}

# Span of the brace group that opens after the first match of pattern in text at or after start,
# as the indices of its braces
proc liberty_group {text pattern {start 0}} {
  if {![regexp -start $start -indices $pattern $text found]} {
    error "no group '$pattern'"
  }
  set open [string first "\{" $text [lindex $found 1]]
  if {$open < 0} {
    error "group '$pattern' does not open"
  }
  set depth 1
  set index $open
  while {$depth > 0} {
    set next_open [string first "\{" $text [expr {$index + 1}]]
    set next_close [string first "\}" $text [expr {$index + 1}]]
    if {$next_close < 0} {
      error "group '$pattern' is not closed"
    }
    if {$next_open >= 0 && $next_open < $next_close} {
      incr depth
      set index $next_open
    } else {
      incr depth -1
      set index $next_close
    }
  }
  return [list $open $index]
}

# Largest hold time (ns) of a register's data pin in a Liberty file, over every clock and data
# edge rate of its hold_rising tables
proc register_hold_ns {liberty cell pin} {
  set channel [open $liberty]
  set text [read $channel]
  close $channel
  lassign [liberty_group $text "\\ycell \\(\"$cell\"\\)"] first last
  set cell_text [string range $text $first $last]
  lassign [liberty_group $cell_text "\\ypin \\(\"$pin\"\\)"] first last
  set pin_text [string range $cell_text $first $last]

  set holds {}
  set start 0
  while {![catch {liberty_group $pin_text {\ytiming \(\)} $start} span]} {
    lassign $span first last
    set timing [string range $pin_text $first $last]
    set start $last
    if {![regexp {timing_type : "hold_rising"} $timing]} {
      continue
    }
    foreach {- values} [regexp -all -inline {values\(([^)]*)\)} $timing] {
      foreach value [split [string map {\" "" \\ "" \n ""} $values] ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
          error "hold value '$value' of $cell $pin in $liberty is no number"
        }
        lappend holds $value
      }
    }
  }
  if {![llength $holds]} {
    error "no hold_rising table for $cell $pin in $liberty"
  }
  return [tcl::mathfunc::max {*}$holds]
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

  # The chip's registers that catch word and done are taken as sky130_fd_sc_hd__dfxtp_1, at the
  # flow's fast Liberty, and the SDC reads their hold time from the environment.
  set fast_liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
  set hold [register_hold_ns $fast_liberty sky130_fd_sc_hd__dfxtp_1 D]
  set env(NOOFUSE_OUTPUT_HOLD_NS) $hold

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
  dict set figures output_hold_ns $hold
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
