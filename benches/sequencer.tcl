#!/usr/bin/env tclsh
# Sequencer bench: the self-checking bench around the core model, and the reset test

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib sequencer_report.tcl]

if {[catch {environment SIGNOFF_DIR} folder]} {
  puts stderr $folder
  exit 1
}
file mkdir $folder

set rtl [list [file join $root rtl noofuse_pkg.sv] [file join $root rtl noofuse_seq.sv]]
set benches [list \
  model_tb [concat $rtl [list [file join $root model noofuse_core_model.sv] [file join $root tb noofuse_seq_model_tb.sv]]] failures \
  reset_tb [concat $rtl [list [file join $root tb noofuse_seq_reset_tb.sv]]] unknown_outputs]

# One tool run with its output in a log; a non-zero exit fails with the end of the log
proc run {log args} {
  set failed [catch {exec {*}$args >& $log}]
  set channel [open $log]
  set text [read $channel]
  close $channel
  if {$failed} {
    error "[lindex $args 0] failed:\n[join [lrange [split [string trim $text] \n] end-9 end] \n]"
  }
  return $text
}

# Each bench is compiled and run in full, and its count judged from its log. Any step that fails
# leaves its count unprinted and the bench exits 1.
set status 0
foreach {name sources figure} $benches {
  set binary [file join $folder $name]
  set log [file join $folder $name.log]
  if {[catch {
    foreach source $sources {
      if {![file readable $source]} {
        error "missing source $source"
      }
    }
    run [file join $folder $name.compile.log] iverilog -g2012 -o $binary {*}$sources
    set text [run $log vvp -n $binary]
    set count [sequencer_report::count $text $figure]
  } message]} {
    puts stderr "$name: $message"
    set status 1
    continue
  }
  if {$count > 0} {
    puts "$name: $count, see $log"
  }
  puts "$figure = $count"
}
exit $status
