# Statistics, mismatch draws, part parameters and output files of the model record

source [file join $root model lib model_record.tcl]

file mkdir [file join $root build tests]

check "record statistics of known values" {
  foreach values {{2 4 4 4 5 5 7 9} {9 7 5 5 4 4 4 2}} {
    set figures [model_record::statistics $values]
    expect_equal [dict get $figures count] 8
    expect_near [dict get $figures least] 2 1e-12
    expect_near [dict get $figures greatest] 9 1e-12
    expect_near [dict get $figures mean] 5 1e-12
    expect_near [dict get $figures sigma] [expr {sqrt(32.0 / 7)}] 1e-9
  }
}

check "record statistics pick least and greatest of negative values in either order" {
  foreach values {{-3.5 -12.25} {-12.25 -3.5}} {
    set figures [model_record::statistics $values]
    expect_near [dict get $figures least] -12.25 1e-12
    expect_near [dict get $figures greatest] -3.5 1e-12
  }
}

check "record statistics refuse one value and garbled values" {
  expect_error {model_record::statistics {4}} "*two or more values*"
  expect_error {model_record::statistics {}} "*two or more values*"
  expect_error {model_record::statistics {1.5 1.5x}} "*'1.5x' is not a number*"
  expect_error {model_record::statistics {1.5 Inf}} "*'Inf' is not a number*"
}

check "record counts values past a limit on either side" {
  expect_equal [model_record::outside {-20.5 19.9 10.1 -10 0} 10] 3
  expect_equal [model_record::outside {-20.5 19.9 10.1 -10 0} 20] 1
  expect_equal [model_record::outside {-12 3} 10] 1
  expect_equal [model_record::outside {3 -12} 10] 1
  expect_equal [model_record::outside {} 10] 0
}

check "record count refuses a limit of zero or less and garbled values" {
  expect_error {model_record::outside {1 2} 0} "*positive limit*"
  expect_error {model_record::outside {1 2} -10} "*positive limit*"
  expect_error {model_record::outside {1 two} 10} "*'two' is not a number*"
}

check "record spread of a term that follows the trim value, and one that opposes it" {
  set spread [model_record::spread {1 2 3 4} {2 4 6 8}]
  expect_near [dict get $spread trim_sigma] 1.290994 1e-6
  expect_near [dict get $spread corner_sigma] 2.581989 1e-6
  expect_near [dict get $spread correlation] 1 1e-12
  expect_near [dict get $spread corner_mean] 5 1e-12
  expect_near [dict get [model_record::spread {1 2 3 4} {8 6 4 2}] correlation] -1 1e-12
}

check "record spread of a partly correlated term" {
  # 1 2 3 4 against 1 3 2 4: covariance 4/3 over sigmas 1.29 each
  expect_near [dict get [model_record::spread {1 2 3 4} {1 3 2 4}] correlation] 0.8 1e-9
}

check "record spread refuses unequal samples and a single sample" {
  expect_error {model_record::spread {1 2 3} {1 2}} "*a trim and a corner value*"
  expect_error {model_record::spread {1} {1}} "*two or more values*"
}

check "record gaussian draws have unit sigma and zero mean" {
  model_record::seed 7
  set values {}
  for {set index 0} {$index < 20000} {incr index} {
    lappend values [model_record::gaussian]
  }
  set figures [model_record::statistics $values]
  expect_near [dict get $figures mean] 0 0.03
  expect_near [dict get $figures sigma] 1 0.02
  # about 4.55% of a Gaussian lies beyond 2 sigma
  expect_near [model_record::outside $values 2] 910 90
}

check "record gaussian draws repeat from a seed" {
  model_record::seed 1
  expect_near [model_record::gaussian] 0.0709233111 1e-9
  expect_near [model_record::gaussian] -1.2222045588 1e-9
  model_record::seed 1
  expect_near [model_record::gaussian] 0.0709233111 1e-9
  expect_error {model_record::seed 0} "*not a positive integer*"
  expect_error {model_record::seed x} "*not a positive integer*"
}

check "record correlated draw scales each condition and mixes by the correlation" {
  lassign [model_record::correlate 1.0 -0.5 2.0 3.0 0.6] trim corner
  expect_near $trim 2.0 1e-12
  expect_near $corner 0.6 1e-12
  lassign [model_record::correlate 1.0 -0.5 2.0 3.0 -0.6] trim corner
  expect_near $corner -3.0 1e-12
  lassign [model_record::correlate -1.5 2.0 2.0 3.0 1.0] trim corner
  expect_near $trim -3.0 1e-12
  expect_near $corner -4.5 1e-12
}

check "record correlated draw refuses a negative sigma or a correlation past 1" {
  expect_error {model_record::correlate 1 1 -2 3 0.5} "*sigmas of at least 0*"
  expect_error {model_record::correlate 1 1 2 3 1.5} "*within -1 to 1*"
  expect_error {model_record::correlate 1 one 2 3 0.5} "*'one' is not a number*"
}

check "record part moves the fuse current, the offsets and the margin taps" {
  set nominal [model_record::read_values [file join $root tests cases model_parameters_ideal.txt] {
    supply_v fuse_current_ua fuse_conductance_us reference_current_ua reference_conductance_us
    mux_ohm mux_ohm_per_volt gate_ohm unit_ohm offset_low_mv offset_normal_mv offset_high_mv
    decision_ns wake_ns settle_ns}]
  set part [model_record::part_parameters $nominal [dict create mirror_ratio 0.01 offset_low_mv 0.5 \
    offset_normal_mv -1.0 offset_high_mv 2.0 low_tap_ratio 0.005 high_tap_ratio -0.01]]
  expect_near [dict get $part fuse_current_ua] 50.5 1e-9
  expect_near [dict get $part reference_current_ua] 50 1e-12
  expect_near [dict get $part offset_normal_mv] -1.0 1e-12
  # the normal tap at code 7 is 100 + 22 units, 3100 Ohm, at 50 uA
  expect_near [dict get $part offset_low_mv] [expr {0.5 + 0.005 * 3100 * 50e-3}] 1e-6
  expect_near [dict get $part offset_high_mv] [expr {2.0 - 0.01 * 3100 * 50e-3}] 1e-6
  expect_near [dict get $part unit_ohm] 136.363636 1e-9
}

check "record part refuses missing or garbled deviations" {
  set nominal [dict create fuse_current_ua 50 reference_current_ua 50 gate_ohm 100 unit_ohm 136 \
    offset_low_mv 0 offset_normal_mv 0 offset_high_mv 0]
  expect_error {model_record::part_parameters $nominal [dict create mirror_ratio 0.01]} "*offset_low_mv is missing*"
  expect_error {model_record::part_parameters $nominal [dict create mirror_ratio x offset_low_mv 0 \
    offset_normal_mv 0 offset_high_mv 0 low_tap_ratio 0 high_tap_ratio 0]} "*'x' is not a number*"
}

set record_terms {mirror_ratio offset_low_mv offset_normal_mv low_tap_ratio}

check "record reads a terms file with comments" {
  set values [model_record::read_values [file join $root tests cases model_record_terms.txt] $record_terms]
  expect_near [dict get $values mirror_ratio] 1.002 1e-12
  expect_near [dict get $values offset_low_mv] -2.5 1e-12
  expect_near [dict get $values offset_normal_mv] -3 1e-12
}

check "record refuses a garbled, short or repeating terms file" {
  expect_error {model_record::read_values [file join $root tests cases model_record_terms_garbled.txt] $record_terms} \
    "*:3: can't read 'offset_low_mv'*"
  expect_error {model_record::read_values [file join $root tests cases model_record_terms_missing.txt] $record_terms} \
    "*low_tap_ratio is missing*"
  expect_error {model_record::read_values [file join $root tests cases model_record_terms_twice.txt] $record_terms} \
    "*offset_normal_mv given twice*"
  expect_error {model_record::read_values [file join $root tests cases model_record_terms.txt] {mirror_ratio}} \
    "*unknown name offset_low_mv*"
  expect_error {model_record::read_values [file join $root tests cases model_record_nothing.txt] $record_terms} \
    "*couldn't open*"
}

check "record terms round trip through a file" {
  set path [file join $root build tests model_record_terms.txt]
  model_record::write_values $path "made-up terms" [dict create mirror_ratio 0.99875 offset_low_mv -4.125]
  set values [model_record::read_values $path {mirror_ratio offset_low_mv}]
  expect_near [dict get $values mirror_ratio] 0.99875 1e-12
  expect_near [dict get $values offset_low_mv] -4.125 1e-12
  expect_error {model_record::write_values $path "bad" [dict create mirror_ratio one]} "*'one' is not a number*"
}

check "record table pads columns and right-aligns numbers" {
  set channel [open [file join $root tests cases model_record_table.txt] r]
  set want [string trimright [read $channel] \n]
  close $channel
  expect_equal [model_record::table {corner tap least_pct sigma_pct} \
    {{tt normal -4.36 1.468} {fs_hot low 11.38 12.5}}] $want
}

check "record table and csv refuse rows of the wrong width" {
  expect_error {model_record::table {corner tap} {{tt normal} {slow}}} "*has 1 cells, the header 2*"
  expect_error {model_record::table {} {}} "*needs a header*"
  set path [file join $root build tests model_record.csv]
  expect_error {model_record::write_csv $path {corner tap} {{tt normal extra}}} "*has 3 cells, the header 2*"
  expect_error {model_record::write_csv $path {corner tap} {{tt a,b}}} "*holds a comma*"
}

check "record csv holds the header and one line a row" {
  set path [file join $root build tests model_record.csv]
  model_record::write_csv $path {corner part normal_pct} {{tt 1 -0.25} {slow 2 3.5}}
  set channel [open $path r]
  set text [read $channel]
  close $channel
  expect_equal $text "corner,part,normal_pct\ntt,1,-0.25\nslow,2,3.5\n"
}
