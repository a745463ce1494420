# The core on the trim fixture, driven as the sequencer drives it: one ngspice session, its
# supplies, the one-hot selects and decisions read through the real strobe

namespace eval trim_core {
  variable selected {}
  variable supply 1.8
  variable margin_sources [dict create low vmargin_sel0 normal vmargin_sel1 high vmargin_sel2]
  variable nodes [dict create setp_b v(xcore.xcomparator.setp_b) setn_b v(xcore.xcomparator.setn_b) cmp v(cmp)]
  # The sequencer captures cmp at the edge that ends the strobe cycle, just before strobe falls.
  variable capture_ns 102n
}

# Deck of the core on the trim fixture
proc trim_core::write_deck {path title root header netlist} {
  set out [open $path w]
  puts $out $title
  puts $out ".include $header"
  puts $out ".include $netlist"
  puts $out ".include [file join $root cells noofuse_core.spice]"
  puts $out ".include [file join $root benches trim_fixture.spi]"
  puts $out ".end"
  close $out
}

# Supplies, and every high select, follow the logic supply
proc trim_core::conditions {session volts celsius} {
  variable selected
  variable supply
  set supply $volts
  foreach source [concat {vdda vccd vbias} $selected] {
    spice_session::command $session "alter $source dc = $volts"
  }
  spice_session::command $session "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  spice_session::command $session "option temp = $celsius"
}

# One-hot selects: the fuse or cal channel, the margin tap and the trim code
proc trim_core::select {session channel margin code} {
  variable selected
  variable supply
  variable margin_sources
  foreach source $selected {
    spice_session::command $session "alter $source dc = 0"
  }
  set selected [list $channel [dict get $margin_sources $margin] vtrim_sel$code]
  foreach source $selected {
    spice_session::command $session "alter $source dc = $supply"
  }
}

# One decision through the real strobe, from a settled operating point
proc trim_core::read {session resistor ohms} {
  variable supply
  variable nodes
  variable capture_ns
  spice_session::command $session "alter $resistor = $ohms"
  if {[catch {strobe_decision::read $session $nodes $supply 0.1n $capture_ns} decision]} {
    error "$resistor = $ohms Ohm: $decision"
  }
  return $decision
}

# The calibration channel against the normal tap at one code
proc trim_core::code_read {session calibration_ohm code} {
  select $session vsel16 normal $code
  return [read $session rcal $calibration_ohm]
}

# Fuse 0's threshold at one tap and code, by bisection within bracket (fractions of target)
proc trim_core::threshold {session margin code target bracket resolution_pct} {
  select $session vsel0 $margin $code
  return [trim_search::threshold [list trim_core::read $session rfuse0] \
    [expr {[lindex $bracket 0] * $target}] [expr {[lindex $bracket 1] * $target}] $resolution_pct]
}
