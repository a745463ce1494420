#!/usr/bin/env tclsh
# Sequencer bench: the self-checking bench around the core model, and the reset test

set root [pwd]
foreach library {environment sequencer_report sequencer_benches spice_session strobe_decision
                 trim_search model_parameters model_decks} {
  source [file join $root benches lib $library.tcl]
}
source [file join $root model lib model_blocks.tcl]

if {[catch {environment SIGNOFF_DIR} folder]} {
  puts stderr $folder
  exit 1
}
file mkdir $folder

# Core model parameters from the model bench's block runs at this corner. A block run that fails
# leaves the model without parameters, so its bench fails and the reset test still runs.
set parameters [file join $folder model_parameters.txt]
set sessions {}
set status [catch {
  set header  [environment SIGNOFF_HEADER]
  set netlist [environment SIGNOFF_NETLIST]
  set corner  [environment SIGNOFF_CORNER]
  set vdd     [environment SIGNOFF_VDD]
  set temp    [environment SIGNOFF_TEMP]
  set decks [open_model_block_decks $folder "noofuse sequencer bench"]
  dict with decks {}
  model_parameters::write_file $parameters \
    [block_parameters $blocks $transient $comparator $vdd $temp] \
    "core model parameters, block runs of benches/sequencer.tcl at $corner, $vdd V and $temp C"
} message]
foreach session $sessions {
  spice_session::close_deck $session
}
if {$status} {
  puts stderr "sequencer bench: no core model parameters: $message"
  set parameters ""
}

exit [expr {[sequencer_benches::run $root $folder $parameters] || $status}]
