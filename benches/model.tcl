#!/usr/bin/env tclsh
# Model bench: core model parameters from block runs, and the model's threshold against the transistors'

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib trim_core.tcl]
source [file join $root benches lib trim_map.tcl]
source [file join $root benches lib model_parameters.tcl]
source [file join $root benches lib model_decks.tcl]
source [file join $root benches lib model_session.tcl]
source [file join $root benches lib model_comparison.tcl]
source [file join $root model lib model_blocks.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set corner  [environment SIGNOFF_CORNER]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]

# Trim conditions and search settings, as in the trim bench
# The model's thresholds are bisected ten times finer, which costs little in Icarus, so that two
# thresholds within one transistor step do not read as exactly equal.
set calibration_ohm 2932.0
set resolution_pct 0.2
set model_resolution_pct 0.02
set bracket {0.6 1.6}
set guess_span 1.03
set trim_vdd 1.8
set trim_temp 27

proc model_code_read {console code} {
  return [model_session::read $console 16 normal $code $::calibration_ohm]
}

proc model_threshold {console margin code target} {
  global bracket model_resolution_pct
  return [trim_search::threshold [list model_session::read $console 0 $margin $code] \
    [expr {[lindex $bracket 0] * $target}] [expr {[lindex $bracket 1] * $target}] $model_resolution_pct]
}

# The transistors are bisected first within 3% of the model's threshold, five reads at 0.2%
# against nine over the whole bracket, and a threshold outside it is searched again over the
# bracket. Either way the transistors' threshold is within 0.1% of the true one.
proc transistor_threshold {core margin code target guess} {
  global bracket guess_span
  return [model_comparison::search_near [list transistor_search $core $margin $code] \
    $guess $guess_span $target $bracket]
}

proc transistor_search {core margin code centre fractions} {
  return [trim_core::threshold $core $margin $code $centre $fractions $::resolution_pct]
}

set sessions {}
set consoles {}
set status [catch {
  set figures [dict create]

  # block runs at the trim conditions and at the corner
  set decks [open_model_block_decks $folder "noofuse model bench"]
  dict with decks {}
  set corner_parameters [model_parameter_files $folder $blocks $transient $comparator \
    $corner $vdd $temp benches/model.tcl]
  set trim_file [file join $folder model_trim.txt]
  set corner_file [file join $folder model_corner.txt]

  dict set figures mirror_ratio \
    [expr {[dict get $corner_parameters fuse_current_ua] / [dict get $corner_parameters reference_current_ua]}]
  foreach name {offset_normal_mv decision_ns wake_ns settle_ns mux_ohm gate_ohm unit_ohm} {
    dict set figures $name [dict get $corner_parameters $name]
  }

  # A part that the trim can't bracket is no simulation failure: its block figures are still
  # printed, and the threshold rows fail for want of a figure.
  set search_status [catch {
    # model, trimmed by itself for the code row, then searched at the transistors' codes
    set console [model_session::open_console [model_session::compile $root $folder] [file join $folder model_console.log]]
    lappend consoles $console
    model_session::load $console $trim_file
    if {[catch {trim_search::calibrate [list model_code_read $console]} model_code]} {
      if {![string match "*not bracketed*" $model_code]} {
        error $model_code
      }
      puts stderr "model bench: no model trim code: $model_code"
      set model_code ""
    }

    # transistors, trimmed as the trim bench trims them, trying the model's code first
    set core [trim_core::open_session $folder model_core "noofuse model bench core" $root $header $netlist]
    lappend sessions $core
    trim_core::conditions $core $trim_vdd $trim_temp
    set code [model_comparison::calibrate_near [list trim_core::code_read $core $calibration_ohm] $model_code]
    dict set figures trim_code $code
    if {$model_code ne ""} {
      set figures [dict merge $figures [model_comparison::code_figures $code $model_code]]
    }

    trim_core::conditions $core $vdd $temp
    model_session::load $console $corner_file
    set figures [dict merge $figures [model_comparison::figures $code \
      [list model_threshold $console] [list transistor_threshold $core]]]
  } search_message]
  if {$search_status} {
    if {![string match "*not bracketed*" $search_message]} {
      error $search_message
    }
    puts stderr "model bench: no threshold comparison: $search_message"
  }
} message]

foreach session $sessions {
  spice_session::close_deck $session
}
foreach console $consoles {
  model_session::close_console $console
}

if {$status} {
  puts stderr "model bench failed: $message"
  exit 1
}
dict for {name value} $figures {
  puts [format "%s = %.5g" $name $value]
}
