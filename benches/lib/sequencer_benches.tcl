# The sequencer's Icarus benches, compiled and run from a project tree

namespace eval sequencer_benches {}

# One tool run with its output in a log; a non-zero exit fails with the end of the log
proc sequencer_benches::run_tool {log args} {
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
# leaves its count unprinted, and the result is 1. The model bench gets the parameter file, or
# none when parameters is empty, and then the core model stops at its first decision.
proc sequencer_benches::run {root folder parameters} {
  file mkdir $folder
  set rtl [list [file join $root rtl noofuse_pkg.sv] [file join $root rtl noofuse_seq.sv]]
  set model_sources [concat $rtl [list [file join $root model noofuse_core_model.sv] \
    [file join $root tb noofuse_seq_model_tb.sv]]]
  set plusargs [expr {$parameters eq "" ? {} : [list +core_model_parameters=$parameters]}]
  set benches [list \
    model_tb $model_sources $plusargs failures \
    reset_tb [concat $rtl [list [file join $root tb noofuse_seq_reset_tb.sv]]] {} unknown_outputs]

  set status 0
  foreach {name sources arguments figure} $benches {
    set binary [file join $folder $name]
    set log [file join $folder $name.log]
    if {[catch {
      foreach source $sources {
        if {![file readable $source]} {
          error "missing source $source"
        }
      }
      run_tool [file join $folder $name.compile.log] iverilog -g2012 -o $binary {*}$sources
      set text [run_tool $log vvp -n $binary {*}$arguments]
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
  return $status
}
