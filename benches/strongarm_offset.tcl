#!/usr/bin/env tclsh
# Comparator input offset, at 1.8 V and 27 C and at the corner, for one mismatch sample

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib strongarm_offset.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]

# Both inputs near the normal threshold, 0.15 V, each behind 3 kOhm as a fuse and a tap are
set common 0.15
set source_ohm 3k
set bracket {-0.04 0.04}
set resolution 10e-6
set capture_ns 102n
set comparator [dict create setp_b v(xdut.setp_b) setn_b v(xdut.setn_b) cmp v(cmp)]
set trim_vdd 1.8
set trim_temp 27

# Deck
# strobe through a kit buffer, cmp loaded by one as the sequencer's input
set deck [file join $folder strongarm_offset.sp]
set out [open $deck w]
puts $out "noofuse strongarm offset bench"
puts $out ".include $header"
puts $out ".include $netlist"
puts $out "Vdda vdda 0 dc $trim_vdd"
puts $out "Vccd vccd 0 dc $trim_vdd"
puts $out "Vinp inp_source 0 dc $common"
puts $out "Vinn inn_source 0 dc $common"
puts $out "Rinp_source inp_source inp $source_ohm"
puts $out "Rinn_source inn_source inn $source_ohm"
puts $out "Vstrobe strobe_source 0 pulse(0 $trim_vdd 2n 0.5n 0.5n 100n 200n)"
puts $out "Rstrobe_source strobe_source strobe_pin 1k"
puts $out "Xstrobe_buffer strobe_pin 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2"
puts $out "Xdut vdda 0 inp inn strobe cmp strongarm"
puts $out "Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2"
puts $out ".end"
close $out

set session [spice_session::open_deck $deck [file join $folder strongarm_offset.log]]
set supply $trim_vdd

proc set_conditions {volts celsius} {
  global session supply
  set supply $volts
  foreach source {vdda vccd} {
    spice_session::command $session "alter $source dc = $volts"
  }
  spice_session::command $session "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  spice_session::command $session "option temp = $celsius"
}

# One decision through the real strobe, from a settled operating point
proc read_difference {difference} {
  global session supply comparator capture_ns common
  lassign [strongarm_offset::inputs $common $difference] inp inn
  spice_session::command $session "alter vinp dc = $inp"
  spice_session::command $session "alter vinn dc = $inn"
  if {[catch {strobe_decision::read $session $comparator $supply 0.1n $capture_ns} decision]} {
    error "[format %.3f [expr {$difference * 1e3}]] mV: $decision"
  }
  return $decision
}

proc offset_mv {} {
  global bracket resolution
  return [expr {1e3 * [strongarm_offset::bisect read_difference {*}$bracket $resolution]}]
}

# The trim point's offset is cancelled by the trim, so the drift to the corner is what is left.
set status [catch {
  set_conditions $trim_vdd $trim_temp
  set at_trim [offset_mv]
  if {$vdd == $trim_vdd && $temp == $trim_temp} {
    set at_corner $at_trim
  } else {
    set_conditions $vdd $temp
    set at_corner [offset_mv]
  }
  set figures [dict create offset_mv $at_corner offset_trim_mv $at_trim \
    offset_drift_mv [expr {$at_corner - $at_trim}]]
} message]

spice_session::close_deck $session

if {$status} {
  puts stderr "strongarm offset bench failed: $message"
  exit 1
}
dict for {name value} $figures {
  puts [format "%s = %.4g" $name $value]
}
