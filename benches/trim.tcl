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

# Narrow brackets, in percent either side of the expected threshold. They cover the corner
# drift of the normal tap, and what scaling from the normal threshold misses at the others.
# Each is just inside the widest that 6, 4, 6 and 5 bisection steps bring down to 0.2%.
set spread_pct [dict create normal 6.5 untrimmed 1.6 low 6.5 high 3.2]

set session [trim_core::open_session $folder trim "noofuse trim bench" $root $header $netlist]

# Threshold in Ohm at one tap and code, expected from the normal one at its code, or from the line
# through the normal thresholds at two codes
proc threshold {margin code spread {normal_ohm {}} {normal_code {}} {other_ohm {}} {other_code {}}} {
  global session targets bracket resolution_pct spread_pct
  set target [dict get $targets $margin]
  if {$normal_ohm eq ""} {
    set expected $target
  } elseif {$other_ohm eq "" || $other_code == $normal_code} {
    set expected [trim_core::expected $normal_ohm $normal_code $margin $code]
  } else {
    set expected [trim_core::expected_from_two $normal_ohm $normal_code $other_ohm $other_code $margin $code]
  }
  return [trim_core::threshold $session $margin $code $target $bracket $resolution_pct \
    $expected [dict get $spread_pct $spread]]
}

set status [catch {
  trim_core::conditions $session $trim_vdd $trim_temp
  set code [trim_search::calibrate [list trim_core::code_read $session $calibration_ohm]]

  trim_core::conditions $session $vdd $temp
  set normal [threshold normal $code normal]
  # at code 7 the untrimmed threshold is the normal one
  if {$code == $nominal_code} {
    set untrimmed $normal
  } else {
    set untrimmed [threshold normal $nominal_code untrimmed $normal $code]
  }
  set low [threshold low [trim_map::code low $code] low $normal $code $untrimmed $nominal_code]
  set high [threshold high [trim_map::code high $code] high $normal $code $untrimmed $nominal_code]

  set figures [dict create]
  dict set figures threshold_error_pct [trim_search::error_pct $normal [dict get $targets normal]]
  dict set figures untrimmed_error_pct [trim_search::error_pct $untrimmed [dict get $targets normal]]
  dict set figures margin_low_error_pct [trim_search::error_pct $low [dict get $targets low]]
  dict set figures margin_high_error_pct [trim_search::error_pct $high [dict get $targets high]]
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
