# Read measurement on waveforms with known answers

source [file join $root benches lib spice_session.tcl]

set read_figures {word_read bit_errors wake_to_done_us idda_avg_ua idda_after_done_ua wake_current_error_pct}
set fuse_figures {fuse_peak_ua bit_change_charge_pc wake_charge_pc}

# Fuse spikes in volts on 1 kOhm, bit 0 first: the wake one largest, bit 2 the worst bit change
set spikes {1.0 0.2 0.5 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2}

# Runs the measurement on the known waveforms with a given word, done time, leg voltages and fuse
# spikes over a read current of fuse_level/1k; with no spikes the fuse currents are left out
proc measure_read {bits {done_at 5350n} {top_start 0.297} {top_end 0.300} {spikes default} {fuse_level 0.1}} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder read_measure.sp]
  set channel [open $deck w]
  puts $channel "read measurement case"
  set index 15
  foreach bit $bits {
    puts $channel ".param bit$index=$bit"
    incr index -1
  }
  puts $channel ".param done_at=$done_at top_start=$top_start top_end=$top_end"
  if {$spikes eq "default"} {
    set spikes $::spikes
  }
  if {[llength $spikes]} {
    set index 0
    foreach spike $spikes {
      puts $channel ".param spike$index=$spike"
      incr index
    }
    puts $channel ".param fuse_level=$fuse_level"
    puts $channel ".include [file join $root tests cases read_measure_fuses.spi]"
  }
  puts $channel ".include [file join $root tests cases read_measure_waves.spi]"
  puts $channel ".include [file join $root benches lib read_measure.spi]"
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  return [split $output \n]
}

set pattern {1 0 1 1 0 0 1 0 0 1 1 0 1 0 1 0}

check "read figures on known waveforms" {
  set found [spice_session::values [measure_read $pattern] $read_figures]
  expect_equal [dict get $found bit_errors] 0
  expect_equal [dict get $found word_read] 45674
  expect_near [dict get $found wake_to_done_us] 4.95 0.002
  expect_near [dict get $found idda_avg_ua] 125.0 0.2
  expect_near [dict get $found idda_after_done_ua] 0.5 0.01
  expect_near [dict get $found wake_current_error_pct] -1.0 0.01
}

check "one wrong bit and a rising leg voltage" {
  set bits [lreplace $pattern 12 12 0]
  set found [spice_session::values [measure_read $bits 5350n 0.300 0.297] $read_figures]
  expect_equal [dict get $found bit_errors] 1
  expect_equal [dict get $found word_read] [expr {45674 ^ 8}]
  expect_near [dict get $found wake_current_error_pct] 1.0101 0.01
}

check "word read in reversed bit order counts as errors" {
  set found [spice_session::values [measure_read [lreverse $pattern]] $read_figures]
  expect_equal [expr {[dict get $found bit_errors] > 0}] 1
}

check "a later done moves the wake time" {
  set found [spice_session::values [measure_read $pattern 5850n] $read_figures]
  expect_near [dict get $found wake_to_done_us] 5.45 0.002
}

check "no done is sixteen bit errors and no other figure" {
  set lines [measure_read $pattern 7u]
  expect_equal [dict get [spice_session::values $lines bit_errors] bit_errors] 16
  expect_error {spice_session::values $lines {wake_to_done_us}} "*missing*"
}

check "fuse peak and charges on known fuse currents" {
  set found [spice_session::values [measure_read $pattern] $fuse_figures]
  expect_near [dict get $found fuse_peak_ua] 1100 2
  expect_near [dict get $found bit_change_charge_pc] 0.5 0.01
  expect_near [dict get $found wake_charge_pc] 1.0 0.02
}

check "worst bit change late and the peak at a bit change" {
  set late [lreplace [lreplace $spikes 0 0 0.3] 13 13 0.8]
  set found [spice_session::values [measure_read $pattern 5350n 0.297 0.300 $late] $fuse_figures]
  expect_near [dict get $found fuse_peak_ua] 900 2
  expect_near [dict get $found bit_change_charge_pc] 0.8 0.01
  expect_near [dict get $found wake_charge_pc] 0.3 0.01
}

check "missing fuse currents give no fuse figure" {
  set lines [measure_read $pattern 5350n 0.297 0.300 {}]
  expect_equal [dict get [spice_session::values $lines bit_errors] bit_errors] 0
  expect_error {spice_session::values $lines {fuse_peak_ua}} "*missing*"
}

check "fuse currents of the wrong sign give no fuse figure" {
  set lines [measure_read $pattern 5350n 0.297 0.300 [lmap spike $spikes {expr {-$spike}}] -0.1]
  expect_error {spice_session::values $lines {fuse_peak_ua}} "*missing*"
}
