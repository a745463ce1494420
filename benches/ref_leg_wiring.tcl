#!/usr/bin/env tclsh
# Reference leg wiring record: the normal tap against trim code, and with resistance extracted the
# highest level on the leg's vss pieces, which is the drop on its vss bus

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib node_levels.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set vss_pieces [expr {"--vss-pieces" in $argv}]
set current 50e-6

set deck [file join $folder ref_leg_wiring.sp]
set out [open $deck w]
puts $out "noofuse reference leg wiring record"
puts $out ".include $header"
puts $out ".include $netlist"
puts $out ".include [file join $root benches ref_leg_wiring.spi]"
puts $out ".end"
close $out

set session [spice_session::open_deck $deck [file join $folder ref_leg_wiring.log]]
set status [catch {
  set figures [dict create]
  set selected vtrim0
  foreach code {0 7 15} {
    spice_session::command $session "alter $selected dc = 0"
    set selected vtrim$code
    spice_session::command $session "alter $selected dc = $env(SIGNOFF_VCCD)"
    spice_session::command $session "op"
    set levels [spice_session::values [spice_session::command $session "print v(sense) v(top)"] {v(sense) v(top)}]
    dict set figures code${code}_sense_ohm [expr {[dict get $levels v(sense)] / $current}]
    dict set figures code${code}_top_ohm [expr {[dict get $levels v(top)] / $current}]
    if {$vss_pieces} {
      set vss [node_levels::extremes [spice_session::command $session "print all"] xleg.vss__]
      dict set figures code${code}_vss_drop_mv [expr {[dict get $vss max] * 1e3}]
    }
  }
  dict set figures step_low_ohm [expr {([dict get $figures code7_sense_ohm] - [dict get $figures code0_sense_ohm]) / 7.0}]
  dict set figures step_high_ohm [expr {([dict get $figures code15_sense_ohm] - [dict get $figures code7_sense_ohm]) / 8.0}]
} message]
spice_session::close_deck $session

if {$status} {
  puts stderr "ref_leg_wiring bench failed: $message"
  exit 1
}
dict for {name value} $figures {
  puts [format "%s = %.5g" $name $value]
}
