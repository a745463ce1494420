# Mirror and power-down measurements on stand-ins with known answers

source [file join $root benches lib spice_session.tcl]

proc run_case {name lines} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel "$name"
  puts $channel ".control\nset num_threads=1\n.endc"
  puts $channel [join $lines \n]
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  return [split $output \n]
}

proc mirror_case {rfuse rref} {
  global root
  return [run_case mirror_measure [list \
    ".param rfuse_out=$rfuse rref_out=$rref" \
    ".include [file join $root tests cases mirror_measure_fake.spi]" \
    ".include [file join $root benches lib mirror_measure.spi]"]]
}

# 50 uA less V/R: the worst end is 0.3 V away, so the error is 0.3/(50u R - 0.3) in percent
check "mirror error is the worse output, in either order" {
  set want [expr {0.3 / (50e-6 * 1e6 - 0.3) * 100}]
  foreach pair {{1meg 2meg} {2meg 1meg}} {
    set found [spice_session::values [mirror_case {*}$pair] {current_error_pct iref_v}]
    expect_near [dict get $found current_error_pct] $want 0.001
    expect_near [dict get $found iref_v] 0.8 1e-6
  }
}

check "mirror error doubles when the output resistance halves" {
  set found [spice_session::values [mirror_case 500k 2meg] {current_error_pct}]
  expect_near [dict get $found current_error_pct] [expr {0.3 / (25 - 0.3) * 100}] 0.001
}

check "mirror measurement without its sources fails" {
  set lines [run_case mirror_missing [list \
    "Vsupply iref 0 1" \
    ".include [file join $root benches lib mirror_measure.spi]"]]
  expect_error {spice_session::values $lines {current_error_pct}} "*missing*"
}

check "power-down current from a known load" {
  set lines [run_case powerdown_measure [list \
    "Vdda vdda 0 1.98" \
    "Iload vdda 0 pwl(0 100u 2u 100u 2.1u 0.25u)" \
    ".control" "tran 10n 8u" ".endc" \
    ".include [file join $root benches lib powerdown_measure.spi]"]]
  expect_near [dict get [spice_session::values $lines idda_ua] idda_ua] 0.25 1e-4
}

check "power-down measurement of a short run fails" {
  set lines [run_case powerdown_short [list \
    "Vdda vdda 0 1.98" \
    "Iload vdda 0 0.25u" \
    ".control" "tran 10n 4u" ".endc" \
    ".include [file join $root benches lib powerdown_measure.spi]"]]
  expect_error {spice_session::values $lines idda_ua} "*missing*"
}
