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
# nodes holds the vector names of setp_b, setn_b and cmp.
proc strobe_decision::read {session nodes supply step capture} {
  variable pause_notes
  set low [expr {0.1 * $supply}]
  set high [expr {0.9 * $supply}]
  set setp_b [dict get $nodes setp_b]
  set setn_b [dict get $nodes setn_b]
  set cmp [dict get $nodes cmp]

  spice_session::command $session "stop when $setn_b < $low when $setp_b > $high when $cmp > $high"
  spice_session::command $session "stop when $setp_b < $low when $setn_b > $high when $cmp < $low"
  set status [catch {spice_session::command $session "tran $step $capture" $pause_notes} lines]
  spice_session::command $session "delete all"
  if {$status} {
    error $lines
  }
  halted $lines

  # last point of the run, which may be its first when a set output is low from the start
  set lines [spice_session::command $session "let decision_points = length(time)"]
  set points [dict get [spice_session::values [spice_session::command $session "print decision_points"] decision_points] decision_points]
  set last [expr {$points > 1 ? "\[[expr {int($points) - 1}]\]" : ""}]
  set levels {}
  foreach {name vector} [list setp_b $setp_b setn_b $setn_b cmp $cmp] {
    spice_session::command $session "let decision_level = $vector$last"
    set found [spice_session::values [spice_session::command $session "print decision_level"] decision_level]
    lappend levels [dict get $found decision_level]
  }
  return [classify {*}$levels $supply]
}
