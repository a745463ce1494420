#!/usr/bin/env tclsh
# Read after an open fuse: fuses at 0.9 and 1.1 times the nominal part's trimmed threshold, each
# read right after an open fuse and right after an intact one, through the sequencer

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib trim_core.tcl]
source [file join $root benches lib history.tcl]

set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder  [environment SIGNOFF_DIR]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]

# Trim point and threshold search
set calibration_ohm 2932.0
set target_ohm 3000.0
set bracket {0.7 1.4}
set resolution_pct 0.5
set trim_vdd 1.8
set trim_temp 27

# Read pattern, bit 0 first: an open fuse or an intact one ahead of each fuse near the threshold.
# Bit 0 is intact and unused, so that the wake's own settling stays out of the shift. Bits 9 to 15
# are not read, because the transient ends at bit 8's capture.
set open_ohm 1e6
set intact_ohm 1e3
set pattern {intact open 0.9 open 1.1 intact 0.9 intact 1.1}
set expected {0 1 0 1 1 0 0 0 1}
set shift_pairs {2 6 4 8}
set stop_time 3.66u

# Nominal part's threshold at the corner, trimmed as the trim bench trims it
proc nominal_threshold {} {
  global root header netlist folder vdd temp calibration_ohm target_ohm bracket resolution_pct
  global trim_vdd trim_temp
  set session [trim_core::open_session $folder trim "noofuse trim for the read after an open fuse" \
    $root $header $netlist]
  set status [catch {
    trim_core::conditions $session $trim_vdd $trim_temp
    set code [trim_search::calibrate [list trim_core::code_read $session $calibration_ohm]]
    trim_core::conditions $session $vdd $temp
    set ohms [trim_core::threshold $session normal $code $target_ohm $bracket $resolution_pct]
  } message]
  spice_session::close_deck $session
  if {$status} {
    error $message
  }
  return [list $code $ohms]
}

# Deck of the whole core on the read fixture, with the sequencer in d_cosim
proc write_read_deck {path code threshold_ohm} {
  global root header netlist pattern open_ohm intact_ohm stop_time
  set out [open $path w]
  puts $out "noofuse read after an open fuse"
  puts $out ".include $header"
  puts $out ".include $netlist"
  puts $out ""
  puts $out "* fuses"
  set index 0
  foreach fuse $pattern {
    switch -- $fuse {
      open    {set ohms $open_ohm}
      intact  {set ohms $intact_ohm}
      default {set ohms [expr {$fuse * $threshold_ohm}]}
    }
    puts $out "Rfuse$index fuse$index 0 $ohms"
    incr index
  }
  for {} {$index < 16} {incr index} {
    puts $out "Rfuse$index fuse$index 0 $intact_ohm"
  }
  puts $out "Rcal cal 0 2932"
  puts $out ""
  puts $out "* pins as in the read bench, with the part's own trim code"
  puts $out "Vclk clk_src 0 pulse(0 {vccd} 50n 1n 1n 49n 100n)"
  puts $out "Vrst rst_n_src 0 pwl(0 0 200n 0 201n {vccd})"
  puts $out "Vpd pd_src 0 pwl(0 {vccd} 400n {vccd} 401n 0)"
  puts $out "Vmargin1 margin1_src 0 0"
  puts $out "Vmargin0 margin0_src 0 0"
  for {set bit 3} {$bit >= 0} {incr bit -1} {
    puts $out "Vtrim$bit trim${bit}_src 0 [expr {($code >> $bit) & 1 ? {{vccd}} : 0}]"
  }
  puts $out ""

  # The fixture names the cosimulation model from the project root.
  set channel [open [file join $root benches read_fixture.spi]]
  set fixture [read $channel]
  close $channel
  puts $out [string map [list {$ROOT} $root] $fixture]

  puts $out ".control"
  puts $out "set num_threads=1"
  set setp [trim_core::comparator_net $netlist setp_b]
  set setn [trim_core::comparator_net $netlist setn_b]
  puts $out "save strobe vccd cmp xcore.com xcore.sense $setp $setn"
  # a 2 ns step limit, as in the read deck; the shift at fs_hot moved by 0.001%
  puts $out "tran 0.5n $stop_time 0 2n"
  puts $out "let setp_b = v($setp)"
  puts $out "let setn_b = v($setn)"
  puts $out "let bits = [llength $pattern]"
  puts $out ".endc"
  puts $out ".include [file join $root benches lib history_measure.spi]"
  puts $out ".end"
  close $out
}

set status [catch {
  lassign [nominal_threshold] code threshold_ohm

  set deck [file join $folder history.sp]
  write_read_deck $deck $code $threshold_ohm
  catch {exec ngspice -b $deck 2>@1} output
  set log [open [file join $folder history.log] w]
  puts $log $output
  close $log
  set lines [split $output \n]
  spice_session::check $lines "in the read deck"

  set errors [history::bit_errors $lines $expected notes]
  set shift [history::shift_pct $lines $shift_pairs]
} message]

if {$status} {
  puts stderr "history bench failed: $message"
  exit 1
}
foreach note $notes {
  puts "note: $note"
}
puts "trim_code = $code"
puts [format "nominal_threshold_ohm = %.1f" $threshold_ohm]
puts "bit_errors = $errors"
puts [format "threshold_shift_pct = %.3f" $shift]
