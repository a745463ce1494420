# Datasheet plot data against made-up bench output with known answers

source [file join $root doc plots bench_plot_data.tcl]

proc plot_data_case {name} {
  global root
  return [file join $root tests cases $name]
}

check "mirror currents in uA, fuse leg before reference leg" {
  set rows [plot_data::mirror_currents [plot_data_case plot_mirror_currents.txt]]
  expect_equal [llength $rows] 3
  lassign [lindex $rows 1] voltage fuse ref
  expect_near $voltage 0.3 1e-12
  expect_near $fuse 50.1 1e-9
  expect_near $ref 49.8 1e-9
  expect_near [lindex $rows end 2] 49.7 1e-9
}

check "mirror currents refuse swapped columns and a reversed sign" {
  expect_error {plot_data::mirror_currents [plot_data_case plot_mirror_swapped.txt]} "*columns are*"
  expect_error {plot_data::mirror_currents [plot_data_case plot_mirror_negative.txt]} "*not positive*"
}

check "mirror currents refuse a missing, cut or short file" {
  expect_error {plot_data::mirror_currents [plot_data_case plot_mirror_absent.txt]} "*no such file"
  expect_error {plot_data::mirror_currents [plot_data_case plot_mirror_truncated.txt]} "*line 3: 3 fields, want 4"
  expect_error {plot_data::mirror_currents [plot_data_case plot_mirror_short.txt]} "*want 0 to 0.6 V"
}

check "read waves with time in us" {
  set rows [plot_data::read_waves [plot_data_case plot_read_waves.txt]]
  expect_equal [llength $rows] 3
  lassign [lindex $rows 1] time com sense strobe cmp apd done
  expect_near $time 1.0 1e-9
  expect_near $com 0.05 1e-12
  expect_near $sense 0.15 1e-12
  expect_near $strobe 1.62 1e-12
  expect_near $apd 0.0 1e-12
  expect_near [lindex $rows end 6] 1.62 1e-12
}

check "read waves refuse swapped inputs, millivolts and time running back" {
  expect_error {plot_data::read_waves [plot_data_case plot_read_waves_swapped.txt]} "*columns are*"
  expect_error {plot_data::read_waves [plot_data_case plot_read_waves_millivolts.txt]} "*outside the rails"
  expect_error {plot_data::read_waves [plot_data_case plot_read_waves_backwards.txt]} "*does not follow*"
  expect_error {plot_data::read_waves [plot_data_case plot_read_waves_absent.txt]} "*no such file"
}

check "trimmed threshold samples by corner, in sample order and with their sign" {
  lassign [plot_data::sample_values [plot_data_case plot_values.csv] threshold_trimmed {tt slow fast}] points netlists
  expect_equal [dict keys $points] {tt slow fast}
  expect_equal [dict get $points tt] {{1 0.7394} {2 -0.7927}}
  expect_equal [dict get $points slow] {{1 2.5} {2 -5.79}}
  expect_equal [dict get $points fast] {{1 4.67} {2 -1.25}}
  expect_equal $netlists schematic
}

check "trimmed threshold refuses swapped columns and a corner that is not there" {
  expect_error {plot_data::sample_values [plot_data_case plot_values_header_swapped.csv] threshold_trimmed tt} "*header is*"
  expect_error {plot_data::sample_values [plot_data_case plot_values_swapped.csv] threshold_trimmed tt} "*unit '-0.7927'*"
  expect_error {plot_data::sample_values [plot_data_case plot_values.csv] threshold_trimmed {tt nokit}} "*no threshold_trimmed row at nokit"
}

check "trimmed threshold refuses a missing or garbled file" {
  expect_error {plot_data::sample_values [plot_data_case plot_values_absent.csv] threshold_trimmed tt} "*no such file"
  expect_error {plot_data::sample_values [plot_data_case plot_values_garbled.csv] threshold_trimmed tt} "*line 3: 4 fields, want 5"
  expect_error {plot_data::sample_values [plot_data_case plot_values_no_sample.csv] threshold_trimmed tt} "*not a corner and a sample"
  expect_error {plot_data::sample_values [plot_data_case plot_values_twice.csv] threshold_trimmed tt} "*appears twice"
}

check "netlists of a run, mixed and schematic throughout" {
  expect_equal [plot_data::netlist_words [plot_data_case plot_run]] \
    "extracted layout of ref_leg, sccm_mirror and strongarm, schematic of fuse_mux"
  expect_equal [plot_data::netlist_words [plot_data_case plot_run_schematic]] "schematic throughout"
  expect_error {plot_data::netlist_words [plot_data_case plot_run_absent]} "*no such folder*"
}
