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

# The command bench in a scratch copy whose model bench is replaced by a case. It must exit 1 and
# leave the broken count unprinted, while the reset test still prints its own.
proc run_sequencer_bench {model_bench} {
  set scratch [file join $::root build tests sequencer_bench [file rootname $model_bench]]
  file delete -force $scratch
  foreach path {rtl/noofuse_pkg.sv rtl/noofuse_seq.sv model/noofuse_core_model.sv
                tb/noofuse_seq_reset_tb.sv benches/sequencer.tcl benches/lib/sequencer_report.tcl
                benches/lib/environment.tcl} {
    file mkdir [file join $scratch [file dirname $path]]
    file copy [file join $::root $path] [file join $scratch $path]
  }
  file copy [file join $::root tests cases $model_bench] [file join $scratch tb noofuse_seq_model_tb.sv]
  set here [pwd]
  cd $scratch
  set ::env(SIGNOFF_DIR) [file join $scratch run]
  set exit_status [catch {exec tclsh benches/sequencer.tcl 2>@1} output]
  unset ::env(SIGNOFF_DIR)
  cd $here
  return [list $exit_status $output]
}

check "sequencer bench fails on a bench that does not compile" {
  lassign [run_sequencer_bench sequencer_broken_tb.sv] exit_status output
  expect_equal $exit_status 1
  expect_equal [regexp -line {^failures = } $output] 0
  expect_equal [sequencer_report::value $output unknown_outputs] 0
}

check "sequencer bench fails on a garbled count" {
  lassign [run_sequencer_bench sequencer_garbled_tb.sv] exit_status output
  expect_equal $exit_status 1
  expect_equal [regexp -line {garbled failures line} $output] 1
  expect_equal [regexp -line {^failures = } $output] 0
}
