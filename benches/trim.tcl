#!/usr/bin/env tclsh
# Trim bench: calibration search at 1.8 V and 27 C, then thresholds at the corner with the code held
# and mapped per margin as the sequencer applies it

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib trim_map.tcl]
source [file join $root benches lib trim_core.tcl]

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
set trim_vdd 1.8
set trim_temp 27

set deck [file join $folder trim.sp]
trim_core::write_deck $deck "noofuse trim bench" $root $header $netlist
set session [spice_session::open_deck $deck [file join $folder trim.log]]
spice_session::command $session "set num_threads=1"

proc threshold {margin code} {
  global session targets bracket resolution_pct
  set target [dict get $targets $margin]
  set ohms [trim_core::threshold $session $margin $code $target $bracket $resolution_pct]
  return [trim_search::error_pct $ohms $target]
}

set status [catch {
  trim_core::conditions $session $trim_vdd $trim_temp
  set code [trim_search::calibrate [list trim_core::code_read $session $calibration_ohm]]

  trim_core::conditions $session $vdd $temp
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
