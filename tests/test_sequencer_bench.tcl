# Counts of the sequencer benches, from known logs and from benches that break

source [file join $root benches lib sequencer_report.tcl]

proc sequencer_case {name} {
  set channel [open [file join $::root tests cases $name]]
  set text [read $channel]
  close $channel
  return $text
}

check "sequencer counts from known logs" {
  expect_equal [sequencer_report::count [sequencer_case sequencer_model_failures.log] failures] 2
  expect_equal [sequencer_report::count [sequencer_case sequencer_reset_clean.log] unknown_outputs] 0
  expect_equal [sequencer_report::count "FAIL a\nFAIL b\nFAIL c\n  failures = 3  \n" failures] 3
  expect_equal [sequencer_report::value "unknown_outputs = 17\n" unknown_outputs] 17
}

check "a bench cut short has no count" {
  expect_error {sequencer_report::count [sequencer_case sequencer_model_cut_short.log] failures} "no failures count"
  expect_error {sequencer_report::count "" unknown_outputs} "no unknown_outputs count"
  expect_error {sequencer_report::count "failures_total = 0\n" failures} "no failures count"
  expect_error {sequencer_report::count "failures = 0\n" unknown_outputs} "no unknown_outputs count"
}

check "a garbled count fails" {
  foreach line {"failures = two" "failures: 0" "failures = 3.5" "failures = -1" "failures =" "failures = 0 1"} {
    expect_error {sequencer_report::count "$line\n" failures} "garbled failures line*"
  }
  expect_error {sequencer_report::count "unknown_outputs = 0x1\n" unknown_outputs} "garbled unknown_outputs line*"
}

check "a count printed twice or against its FAIL lines fails" {
  expect_error {sequencer_report::count "failures = 0\nfailures = 0\n" failures} "failures printed 2 times"
  expect_error {sequencer_report::count "FAIL a\nfailures = 0\n" failures} "failures is 0, but the bench printed 1 FAIL lines"
  expect_error {sequencer_report::count "FAIL a\nFAIL b\nfailures = 1\n" failures} "failures is 1, but the bench printed 2 FAIL lines"
}

# The sequencer's benches in a scratch copy of the tree, with a case in place of the model bench
# when one is named and the patches from tests/faults applied, on a parameter file from
# tests/cases or on none. Returns the exit status and the output.
proc run_sequencer_benches {name model_bench patches parameters} {
  set scratch [file join $::root build tests sequencer_bench $name]
  file delete -force $scratch
  foreach path {rtl/noofuse_pkg.sv rtl/noofuse_seq.sv model/noofuse_core_model.sv
                tb/noofuse_seq_model_tb.sv tb/noofuse_seq_reset_tb.sv
                benches/lib/sequencer_report.tcl benches/lib/sequencer_benches.tcl} {
    file mkdir [file join $scratch [file dirname $path]]
    file copy [file join $::root $path] [file join $scratch $path]
  }
  if {$model_bench ne ""} {
    file copy -force [file join $::root tests cases $model_bench] [file join $scratch tb noofuse_seq_model_tb.sv]
  }
  foreach patch $patches {
    exec patch -s -p1 -d $scratch -i [file join $::root tests faults $patch]
  }
  if {$parameters ne ""} {
    set parameters [file join $::root tests cases $parameters]
  }
  set script [list cd $scratch]
  append script "\nsource benches/lib/sequencer_report.tcl\nsource benches/lib/sequencer_benches.tcl\n"
  append script "exit \[sequencer_benches::run [list $scratch [file join $scratch run] $parameters]\]"
  set exit_status [catch {exec tclsh << $script 2>@1} output]
  return [list $exit_status $output]
}

proc sequencer_log {name} {
  set channel [open [file join $::root build tests sequencer_bench $name run model_tb.log]]
  set text [read $channel]
  close $channel
  return $text
}

check "sequencer bench fails on a bench that does not compile" {
  lassign [run_sequencer_benches broken sequencer_broken_tb.sv {} model_parameters_typical.txt] exit_status output
  expect_equal $exit_status 1
  expect_equal [regexp -line {^failures = } $output] 0
  expect_equal [sequencer_report::value $output unknown_outputs] 0
}

check "sequencer bench fails on a garbled count" {
  lassign [run_sequencer_benches garbled sequencer_garbled_tb.sv {} model_parameters_typical.txt] exit_status output
  expect_equal $exit_status 1
  expect_equal [regexp -line {garbled failures line} $output] 1
  expect_equal [regexp -line {^failures = } $output] 0
}

check "sequencer bench passes the design with the model's parameters" {
  lassign [run_sequencer_benches clean "" {} model_parameters_typical.txt] exit_status output
  expect_equal $exit_status 0
  expect_equal [sequencer_report::value $output failures] 0
  expect_equal [sequencer_report::value $output unknown_outputs] 0
}

check "sequencer bench fails when the model has no parameter file" {
  lassign [run_sequencer_benches unloaded "" {} ""] exit_status output
  expect_equal $exit_status 1
  expect_equal [regexp -line {^failures = } $output] 0
  expect_equal [regexp {core model: a decision with no parameter file loaded} $output] 1
  expect_equal [sequencer_report::value $output unknown_outputs] 0
}

# Planted faults, each caught by its own check and counted
proc expect_sequencer_fault {name patch message} {
  lassign [run_sequencer_benches $name "" [list $patch] model_parameters_typical.txt] exit_status output
  expect_equal $exit_status 0
  if {!([sequencer_report::value $output failures] > 0)} {
    error "$patch: no failures"
  }
  if {![string match *$message* [sequencer_log $name]]} {
    error "$patch: no '$message' in the bench's log"
  }
}

check "sequencer bench takes its trim map from the rule, not the package" {
  expect_sequencer_fault low_code trim_map_low_code.patch "margin_sel or trim_sel differs from the trim map"
}

check "sequencer bench wants the first strobe exactly 13 cycles after apd falls" {
  expect_sequencer_fault short_wake sequencer_short_wake.patch "strobe 0 rose 12 cycles after apd fell, not 13"
}

check "sequencer bench catches a capture in the settle cycle" {
  expect_sequencer_fault capture_in_settle sequencer_capture_in_settle.patch "word "
}

# The command bench without signoff's settings has no block runs, so its model bench fails
check "sequencer bench without block runs fails its model bench" {
  set scratch [file join $::root build tests sequencer_bench no_blocks]
  file delete -force $scratch
  foreach path [concat {rtl/noofuse_pkg.sv rtl/noofuse_seq.sv model/noofuse_core_model.sv model/lib/model_blocks.tcl
                        tb/noofuse_seq_model_tb.sv tb/noofuse_seq_reset_tb.sv benches/sequencer.tcl} \
                  [glob -directory [file join $::root benches lib] -tails *.tcl]] {
    if {[file pathtype $path] eq "relative" && [file dirname $path] eq "."} {
      set path benches/lib/$path
    }
    file mkdir [file join $scratch [file dirname $path]]
    file copy [file join $::root $path] [file join $scratch $path]
  }
  set here [pwd]
  cd $scratch
  set ::env(SIGNOFF_DIR) [file join $scratch run]
  set exit_status [catch {exec tclsh benches/sequencer.tcl 2>@1} output]
  unset ::env(SIGNOFF_DIR)
  cd $here
  expect_equal $exit_status 1
  expect_equal [regexp {no core model parameters: SIGNOFF_HEADER is not set} $output] 1
  expect_equal [regexp -line {^failures = } $output] 0
  expect_equal [sequencer_report::value $output unknown_outputs] 0
}
