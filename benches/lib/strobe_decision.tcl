# Comparator decisions judged by the comparator's own outputs within one strobe
#
# The SR latch holds cmp between strobes, so a level on cmp alone may be the last strobe's decision.
# A decision made in this strobe shows as exactly one set output low while strobe is still high,
# with cmp at the value that set output gives (setn_b low sets cmp to 1, setp_b low sets it to 0).

# ngspice 45 closes a breakpoint's pause with a doAnalyses note, and sometimes names it as an
# iteration limit even though the same run without breakpoints converges to the capture point (sf,
# 1.62 V, -40 C). Either note passes only when the run also reports its condition as met.
namespace eval strobe_decision {
  variable pause_notes {
    "doAnalyses: pause requested"
    "doAnalyses: Too many iterations without convergence"
  }
}

# Whether a transient's output shows it paused at a breakpoint (1) or ran to its end (0). A
# doAnalyses note without a met condition is a failed run.
proc strobe_decision::halted {lines} {
  set met [expr {[lsearch -regexp $lines {condition met: stop}] >= 0}]
  set note [lsearch -inline -regexp $lines {doAnalyses:}]
  if {$note ne "" && !$met} {
    error "transient stopped with no decision: [string trim $note]"
  }
  return $met
}

# Decision from the levels at the capture point: 1 when cmp was set, 0 when it was reset. Every
# level must sit within 10% of a rail, and anything but one set output low with cmp agreeing is an
# error that names the levels.
proc strobe_decision::classify {setp_b setn_b cmp supply} {
  set levels [list setp_b $setp_b setn_b $setn_b cmp $cmp]
  set text [join [lmap {name value} $levels {format "%s = %.3f V" $name $value}] ", "]
  set state {}
  foreach {name value} $levels {
    if {$value < 0.1 * $supply} {
      lappend state 0
    } elseif {$value > 0.9 * $supply} {
      lappend state 1
    } else {
      error "comparator outputs not at a rail at the capture point ($text)"
    }
  }
  lassign $state setp_high setn_high cmp_high
  if {$setp_high && $setn_high} {
    error "comparator did not decide in this strobe: neither set output fell by the capture point ($text)"
  }
  if {!$setp_high && !$setn_high} {
    error "comparator set and reset at once ($text)"
  }
  if {$cmp_high != !$setn_high} {
    error "cmp disagrees with the set output that fell ($text)"
  }
  return $cmp_high
}

# One strobe in a live ngspice session. The transient stops as soon as one set output has fallen,
# the other is high and cmp has followed, because the latch holds all three to the capture point.
# Only a strobe with no such state runs on to the capture point, and then fails in classify.
# nodes holds the vector names of setp_b, setn_b and cmp. The run and the levels at its last
# point, which may be its first when a set output is low from the start, come back in one
# exchange with ngspice. With held given (0 or 1), cmp must start at that level. The plots of
# earlier runs are dropped first, because every node is kept at every point.
proc strobe_decision::read {session nodes supply step capture {max_step {}} {held {}}} {
  variable pause_notes
  set low [expr {0.1 * $supply}]
  set high [expr {0.9 * $supply}]
  set setp_b [dict get $nodes setp_b]
  set setn_b [dict get $nodes setn_b]
  set cmp [dict get $nodes cmp]
  set run "tran $step $capture"
  if {$max_step ne ""} {
    append run " 0 $max_step"
  }

  set commands [list \
    "destroy all" \
    "stop when $setn_b < $low when $setp_b > $high when $cmp > $high" \
    "stop when $setp_b < $low when $setn_b > $high when $cmp < $low" \
    $run \
    "delete all" \
    "let decision_last = length(time) - 1" \
    "print $setp_b\[decision_last\] $setn_b\[decision_last\] $cmp\[decision_last\] $cmp\[0\]"]
  set lines [spice_session::command $session [join $commands \n] $pause_notes]
  halted $lines

  set names [lmap vector [list $setp_b $setn_b $cmp] {string cat $vector {[decision_last]}}]
  set start "$cmp\[0\]"
  set found [spice_session::values $lines [concat $names [list $start]]]
  if {$held ne ""} {
    start_level [dict get $found $start] $held $supply
  }
  return [classify {*}[lmap name $names {dict get $found $name}] $supply]
}

# The latch must hold cmp at the given level when the strobe starts
proc strobe_decision::start_level {cmp held supply} {
  set level [expr {$held ? $cmp > 0.9 * $supply : $cmp < 0.1 * $supply}]
  if {!$level} {
    error [format "latch does not hold cmp = %d when the strobe starts (cmp = %.3f V)" $held $cmp]
  }
}
