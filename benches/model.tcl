#!/usr/bin/env tclsh
# Model bench: core model parameters from block runs, and the model's threshold against the transistors'

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib model_parameters.tcl]
source [file join $root benches lib model_decks.tcl]
source [file join $root benches lib model_session.tcl]
source [file join $root model lib model_blocks.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set corner  [environment SIGNOFF_CORNER]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]

# Trim conditions and search settings, as in the trim bench
# The thresholds are bisected ten times finer than there, so that the error is not a whole number of
# bisection steps.
set calibration_ohm 2932.0
set resolution_pct 0.02
set bracket {0.6 1.6}
set trim_vdd 1.8
set trim_temp 27

# Transistors: the core on the trim fixture, driven as the trim bench drives it
proc core_conditions {session volts celsius} {
  global core_selected core_supply
  set core_supply $volts
  foreach source [concat {vdda vccd vbias} $core_selected] {
    spice $session "alter $source dc = $volts"
  }
  spice $session "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  spice $session "option temp = $celsius"
}

proc core_select {session channel margin code} {
  global core_selected core_supply
  foreach source $core_selected {
    spice $session "alter $source dc = 0"
  }
  set core_selected [list $channel [dict get {low vmargin_sel0 normal vmargin_sel1 high vmargin_sel2} $margin] vtrim_sel$code]
  foreach source $core_selected {
    spice $session "alter $source dc = $core_supply"
  }
}

proc core_read {session resistor ohms} {
  global core_supply capture_ns
  spice $session "alter $resistor = $ohms"
  set nodes [dict create setp_b v(xcore.xcomparator.setp_b) setn_b v(xcore.xcomparator.setn_b) cmp v(cmp)]
  if {[catch {strobe_decision::read $session $nodes $core_supply 0.1n $capture_ns} decision]} {
    error "$resistor = $ohms Ohm: $decision"
  }
  return $decision
}

proc core_code_read {session code} {
  core_select $session vsel16 normal $code
  return [core_read $session rcal $::calibration_ohm]
}

proc core_threshold {session code} {
  global bracket resolution_pct
  core_select $session vsel0 normal $code
  return [trim_search::threshold [list core_read $session rfuse0] \
    [expr {[lindex $bracket 0] * 3000.0}] [expr {[lindex $bracket 1] * 3000.0}] $resolution_pct]
}

# Model: the same searches on the core model in Icarus
proc model_code_read {console code} {
  return [model_session::read $console 16 normal $code $::calibration_ohm]
}

proc model_threshold {console code} {
  global bracket resolution_pct
  return [trim_search::threshold [list model_session::read $console 0 normal $code] \
    [expr {[lindex $bracket 0] * 3000.0}] [expr {[lindex $bracket 1] * 3000.0}] $resolution_pct]
}

set sessions {}
set consoles {}
set status [catch {
  set figures [dict create]

  # block runs at the trim conditions and at the corner
  set deck [file join $folder model_blocks.sp]
  model_decks::write $deck "noofuse model bench blocks" $header $netlist [model_decks::blocks]
  set blocks [spice_session::open_deck $deck [file join $folder model_blocks.log]]
  lappend sessions $blocks
  spice $blocks "set num_threads=1"
  spice $blocks "save i(vfuse) v(com) i(vref) v(sense)"

  set deck [file join $folder model_transient.sp]
  model_decks::write $deck "noofuse model bench wake and settle" $header $netlist [model_decks::transient]
  set transient [spice_session::open_deck $deck [file join $folder model_transient.log]]
  lappend sessions $transient
  spice $transient "set num_threads=1"
  spice $transient "save i(vwake_ref) v(com)"

  set deck [file join $folder model_comparator.sp]
  model_decks::write $deck "noofuse model bench comparator" $header $netlist [model_decks::comparator]
  set comparator [spice_session::open_deck $deck [file join $folder model_comparator.log]]
  lappend sessions $comparator
  spice $comparator "set num_threads=1"

  # At a corner that is the trim condition itself, one set of block runs serves both.
  set trim_parameters [block_parameters $blocks $transient $comparator $trim_vdd $trim_temp]
  if {$vdd == $trim_vdd && $temp == $trim_temp} {
    set corner_parameters $trim_parameters
  } else {
    set corner_parameters [block_parameters $blocks $transient $comparator $vdd $temp]
  }
  set trim_file [file join $folder model_trim.txt]
  set corner_file [file join $folder model_corner.txt]
  model_parameters::write_file $trim_file $trim_parameters \
    "core model parameters, block runs of benches/model.tcl at $corner process, $trim_vdd V and $trim_temp C"
  model_parameters::write_file $corner_file $corner_parameters \
    "core model parameters, block runs of benches/model.tcl at $corner, $vdd V and $temp C"

  dict set figures mirror_ratio \
    [expr {[dict get $corner_parameters fuse_current_ua] / [dict get $corner_parameters reference_current_ua]}]
  foreach name {offset_normal_mv decision_ns wake_ns settle_ns mux_ohm gate_ohm unit_ohm} {
    dict set figures $name [dict get $corner_parameters $name]
  }

  # A part that the trim can't bracket is no simulation failure: its block figures are still
  # printed, and the threshold rows fail for want of a figure.
  set search_status [catch {
    # transistors
    set deck [file join $folder model_core.sp]
    model_decks::write $deck "noofuse model bench core" $header $netlist [join [list \
      ".include [file join $root cells noofuse_core.spice]" \
      ".include [file join $root benches trim_fixture.spi]"] \n]
    set core [spice_session::open_deck $deck [file join $folder model_core.log]]
    lappend sessions $core
    spice $core "set num_threads=1"
    set core_selected {}
    core_conditions $core $trim_vdd $trim_temp
    set code [trim_search::calibrate [list core_code_read $core]]
    core_conditions $core $vdd $temp
    set transistor_ohm [core_threshold $core $code]

    # model
    set console [model_session::open_console [model_session::compile $root $folder] [file join $folder model_console.log]]
    lappend consoles $console
    model_session::load $console $trim_file
    set model_code [trim_search::calibrate [list model_code_read $console]]
    model_session::load $console $corner_file
    set model_ohm [model_threshold $console $model_code]

    # Where the calibration resistor sits within the model's error of a code boundary, the two trims
    # part by a code, so the model is also compared at the transistors' code.
    set same_code_ohm [expr {$model_code == $code ? $model_ohm : [model_threshold $console $code]}]

    dict set figures threshold_error_pct [trim_search::error_pct $model_ohm $transistor_ohm]
    dict set figures same_code_error_pct [trim_search::error_pct $same_code_ohm $transistor_ohm]
    dict set figures transistor_threshold_ohm $transistor_ohm
    dict set figures model_threshold_ohm $model_ohm
    dict set figures trim_code $code
    dict set figures model_trim_code $model_code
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
