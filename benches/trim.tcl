#!/usr/bin/env tclsh
# Trim bench: calibration search at 1.8 V and 27 C, then thresholds at the corner with the code held
# and mapped per margin as the sequencer applies it

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib trim_map.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]

# Targets, calibration resistor and search settings
set targets [dict create low 1500.0 normal 3000.0 high 6000.0]
set calibration_ohm 2932.0
set nominal_code 7
set resolution_pct 0.2
set bracket {0.6 1.6}
# The sequencer captures cmp at the edge that ends the strobe cycle, just before strobe falls.
set capture_ns 102n
set comparator [dict create setp_b v(xcore.xcomparator.setp_b) setn_b v(xcore.xcomparator.setn_b) cmp v(cmp)]
set trim_vdd 1.8
set trim_temp 27

# Deck
set deck [file join $folder trim.sp]
set out [open $deck w]
puts $out "noofuse trim bench"
puts $out ".include $header"
puts $out ".include $netlist"
puts $out ".include [file join $root cells noofuse_core.spice]"
puts $out ".include [file join $root benches trim_fixture.spi]"
puts $out ".end"
close $out

set session [spice_session::open_deck $deck [file join $folder trim.log]]
spice_session::command $session "set num_threads=1"

set selected {}
set supply $vdd

# Supplies, and every high select, follow the logic supply
proc set_conditions {volts celsius} {
  global session selected supply
  set supply $volts
  foreach source {vdda vccd vbias} {
    spice_session::command $session "alter $source dc = $volts"
  }
  foreach source $selected {
    spice_session::command $session "alter $source dc = $volts"
  }
  spice_session::command $session "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  spice_session::command $session "option temp = $celsius"
}

# One-hot selects: the fuse or cal channel, the margin tap and the trim code
proc select {channel margin code} {
  global session selected supply
  foreach source $selected {
    spice_session::command $session "alter $source dc = 0"
  }
  set margin_source [dict get {low vmargin_sel0 normal vmargin_sel1 high vmargin_sel2} $margin]
  set selected [list $channel $margin_source vtrim_sel$code]
  foreach source $selected {
    spice_session::command $session "alter $source dc = $supply"
  }
}

# One decision through the real strobe, from a settled operating point
proc read_fuse {resistor ohms} {
  global session supply comparator capture_ns
  spice_session::command $session "alter $resistor = $ohms"
  if {[catch {strobe_decision::read $session $comparator $supply 0.1n $capture_ns} decision]} {
    error "$resistor = $ohms Ohm: $decision"
  }
  return $decision
}

proc read_code {code} {
  select vsel16 normal $code
  return [read_fuse rcal $::calibration_ohm]
}

proc threshold {margin code} {
  global targets bracket resolution_pct
  select vsel0 $margin $code
  set target [dict get $targets $margin]
  set low [expr {[lindex $bracket 0] * $target}]
  set high [expr {[lindex $bracket 1] * $target}]
  set ohms [trim_search::threshold [list read_fuse rfuse0] $low $high $resolution_pct]
  return [trim_search::error_pct $ohms $target]
}

set status [catch {
  set_conditions $trim_vdd $trim_temp
  set code [trim_search::calibrate read_code]

  set_conditions $vdd $temp
  set figures [dict create]
  dict set figures threshold_error_pct [threshold normal $code]
  dict set figures untrimmed_error_pct [threshold normal $nominal_code]
  dict set figures margin_low_error_pct [threshold low [trim_map::code low $code]]
  dict set figures margin_high_error_pct [threshold high [trim_map::code high $code]]
  dict set figures trim_code $code
} message]

spice_session::close_deck $session

if {$status} {
  puts stderr "trim bench failed: $message"
  exit 1
}
dict for {name value} $figures {
  puts [format "%s = %.4g" $name $value]
}
