# The core on the trim fixture, driven as the sequencer drives it: one ngspice session, its
# supplies, the one-hot selects and decisions read through the real strobe

# Each session holds the deck twice, as two ngspice circuits that differ only in the state of the
# comparator's SR latch at the operating point (cmp = 0 or 1). Reads alternate between them, so
# half of the decisions start from a held 1 and a latch that cannot reset fails as surely as one
# that cannot set. Every alter goes to both circuits.
namespace eval trim_core {
  variable selected {}
  variable supply 1.8
  variable margin_sources [dict create low vmargin_sel0 normal vmargin_sel1 high vmargin_sel2]
  # probes of the decision, named when the deck is written
  variable nodes {}
  # The sequencer captures cmp at the edge that ends the strobe cycle, just before strobe falls.
  variable capture_ns 102n
  variable step_ns 0.1n
  # ngspice takes the 0.1 ns print step as its step limit too. A 0.5 ns limit cuts the time points
  # by about three quarters, and moved a threshold by 0.09% (0.2 ns: 0.01%), well inside the
  # 0.4% by which a decision near the threshold depends on the reads before it.
  variable max_step_ns 0.5n
  # each tap in 136.4 Ohm units of the reference string above the trim tap at code 7
  variable units [dict create low 11 normal 22 high 44]
  variable latch_title "latch holding 1"
  variable held_one_deck {}
  variable sessions [dict create]
}

# Probe of a net inside the core's comparator. The flat extraction of the drawn core names it
# xcomparator_NET, and the schematic core xcomparator.NET.
proc trim_core::comparator_net {netlist net} {
  set channel [open $netlist]
  set text [::read $channel]
  close $channel
  if {[regexp "\\mxcomparator_$net\\M" $text]} {
    return xcore.xcomparator_$net
  }
  if {[regexp -line -nocase {^\s*xcomparator\s} $text]} {
    return xcore.xcomparator.$net
  }
  error "no comparator net $net in $netlist"
}

# Deck of the core on the trim fixture, and beside it the same deck with the latch holding 1
proc trim_core::write_deck {path title root header netlist} {
  variable latch_title
  variable held_one_deck
  variable nodes
  set held_one_deck "[file rootname $path]_held_one[file extension $path]"
  set nodes [dict create setp_b v([comparator_net $netlist setp_b]) \
    setn_b v([comparator_net $netlist setn_b]) cmp v(cmp)]
  set latch [list [comparator_net $netlist q] [comparator_net $netlist qb]]
  foreach {deck deck_title held} [list $path $title 0 $held_one_deck "$title, $latch_title" 1] {
    set out [open $deck w]
    puts $out $deck_title
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include [file join $root benches trim_fixture.spi]"
    puts $out ".option klu noinit"
    set high [expr {$held ? 1.8 : 0}]
    set low [expr {$held ? 0 : 1.8}]
    puts $out ".nodeset v([lindex $latch 0])=$high v([lindex $latch 1])=$low v(cmp)=$high"

    # latch side held low through the whole operating point
    # A nodeset is released after the first iterations, and where the operating point then needs
    # gmin stepping the latch can settle half way. The low side's .ic holds it at 0 V until the
    # transient starts, and needs no supply value.
    puts $out ".ic v([lindex $latch [expr {$held ? 1 : 0}]])=0"
    puts $out ".end"
    close $out
  }
}

# The deck pair written into folder as NAME.sp and opened, with its log as NAME.log
proc trim_core::open_session {folder name title root header netlist} {
  set deck [file join $folder $name.sp]
  write_deck $deck $title $root $header $netlist
  return [spice_session::open_deck $deck [file join $folder $name.log]]
}

# Tcl reuses channel names, so the ngspice process id goes with it
proc trim_core::session_key {session} {
  set channel [dict get $session channel]
  return [list $channel [pid $channel]]
}

# Circuit numbers of a session by held latch state, loading the second circuit on first use
proc trim_core::circuits {session} {
  variable sessions
  variable held_one_deck
  variable latch_title
  set key [session_key $session]
  if {[dict exists $sessions $key]} {
    return [dict get $sessions $key]
  }

  # ngspice waits for input when asked to source a missing file
  if {$held_one_deck eq "" || ![file exists $held_one_deck]} {
    error "no deck written for the latch holding 1"
  }
  spice_session::command $session "source $held_one_deck"
  set numbers [dict create]
  foreach line [spice_session::command $session "setcirc"] {
    if {[regexp {^\s*(?:Current)?\s+(\d+)\s+(\S.*)$} $line -> number title]} {
      dict set numbers [expr {[string match -nocase "*$latch_title*" $title] ? 1 : 0}] $number
    }
  }
  if {[dict size $numbers] != 2} {
    error "ngspice does not list both circuits of the trim deck"
  }
  set state [dict create circuits $numbers reads 0]
  dict set sessions $key $state
  return $state
}

# Commands in both circuits, in one exchange, ending in the circuit with the latch as held
proc trim_core::everywhere {session commands {held 0}} {
  set state [circuits $session]
  set circuits [dict get $state circuits]
  set lines {}
  foreach state_held [list [expr {!$held}] $held] {
    lappend lines "setcirc [dict get $circuits $state_held]"
    lappend lines {*}$commands
  }
  spice_session::command $session [join $lines \n]
}

# Supplies, and every high select, follow the logic supply
proc trim_core::conditions {session volts celsius} {
  variable selected
  variable supply
  set supply $volts
  set commands [lmap source [concat {vdda vccd vbias} $selected] {string cat "alter $source dc = $volts"}]
  lappend commands "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  lappend commands "option temp = $celsius"
  everywhere $session $commands
}

# One-hot selects: the fuse or cal channel, the margin tap and the trim code
proc trim_core::select {session channel margin code} {
  variable selected
  variable supply
  variable margin_sources
  set commands [lmap source $selected {string cat "alter $source dc = 0"}]
  set selected [list $channel [dict get $margin_sources $margin] vtrim_sel$code]
  lappend commands {*}[lmap source $selected {string cat "alter $source dc = $supply"}]
  everywhere $session $commands
}

# One decision through the real strobe, from a settled operating point, with the latch holding
# 0 and 1 in turn
proc trim_core::read {session resistor ohms} {
  variable sessions
  variable supply
  variable nodes
  variable step_ns
  variable capture_ns
  variable max_step_ns
  set state [circuits $session]
  set held [expr {[dict get $state reads] % 2}]
  dict set sessions [session_key $session] reads [expr {[dict get $state reads] + 1}]
  everywhere $session [list "alter $resistor = $ohms"] $held
  if {[catch {strobe_decision::read $session $nodes $supply $step_ns $capture_ns $max_step_ns $held} decision]} {
    error "$resistor = $ohms Ohm, latch holding $held: $decision"
  }
  return $decision
}

# The calibration channel against the normal tap at one code
proc trim_core::code_read {session calibration_ohm code} {
  select $session vsel16 normal $code
  return [read $session rcal $calibration_ohm]
}

# Fuse 0's threshold at one tap and code, by bisection within bracket (fractions of target). With
# an expected threshold in Ohm, the search starts spread_pct either side of it and widens to the
# bracket only when the threshold lies outside.
proc trim_core::threshold {session margin code target bracket resolution_pct {expected {}} {spread_pct 3.0}} {
  select $session vsel0 $margin $code
  set low [expr {[lindex $bracket 0] * $target}]
  set high [expr {[lindex $bracket 1] * $target}]
  if {$expected eq ""} {
    return [trim_search::threshold [list trim_core::read $session rfuse0] $low $high $resolution_pct]
  }
  return [trim_search::threshold_near [list trim_core::read $session rfuse0] \
    $expected $spread_pct $low $high $resolution_pct]
}

# Threshold expected at one tap and code from the normal threshold measured at another code. The
# reference resistance, and with it the threshold, scales with the units above the trim tap.
proc trim_core::expected {normal_ohm normal_code margin code} {
  variable units
  foreach value [list $normal_code $code] {
    if {![string is integer -strict $value] || $value < 0 || $value > 15} {
      error "trim code $value is not one of 0 to 15"
    }
  }
  if {![string is double -strict $normal_ohm] || $normal_ohm <= 0} {
    error "normal threshold '$normal_ohm' is not a resistance"
  }
  if {![dict exists $units $margin]} {
    error "no margin named $margin"
  }
  return [expr {$normal_ohm * ([dict get $units $margin] + $code - 7) \
    / double([dict get $units normal] + $normal_code - 7)}]
}

# The same from two normal thresholds at different codes. The two give a line in the units above
# the trim tap, whose intercept holds what does not scale with the string (the comparator offset,
# for one), so the margin taps far from the normal one are placed closer than by scaling alone.
proc trim_core::expected_from_two {normal_ohm normal_code other_ohm other_code margin code} {
  variable units
  if {$normal_code == $other_code} {
    error "two thresholds at one code $normal_code give no line"
  }
  foreach value [list $other_ohm] {
    if {![string is double -strict $value] || $value <= 0} {
      error "normal threshold '$value' is not a resistance"
    }
  }
  # checks the codes, the margin and the first threshold
  expected $normal_ohm $normal_code $margin $code
  set first [expr {[dict get $units normal] + $normal_code - 7}]
  set second [expr {[dict get $units normal] + $other_code - 7}]
  set slope [expr {($other_ohm - $normal_ohm) / double($second - $first)}]
  set wanted [expr {[dict get $units $margin] + $code - 7}]
  return [expr {$normal_ohm + $slope * ($wanted - $first)}]
}
