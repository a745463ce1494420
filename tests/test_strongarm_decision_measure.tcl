# StrongARM decision measurement on known waveforms

source [file join $root benches lib spice_session.tcl]

# Runs the measurement on the stand-in waveforms with some parameters changed
proc decision_case {name parameters} {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel "strongarm decision measurement case"
  puts $channel ".control\nset num_threads=1\n.endc"
  # the stand-in sets its defaults, so the changes follow it
  puts $channel ".include [file join $root tests cases strongarm_decision_waves.spi]"
  if {[llength $parameters]} {
    puts $channel ".param $parameters"
  }
  puts $channel ".include [file join $root benches lib strongarm_decision_measure.spi]"
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  return [split $output \n]
}

proc decision_ns {name parameters {figure decision_ns}} {
  return [dict get [spice_session::values [decision_case $name $parameters] $figure] $figure]
}

# The stand-in's set outputs cross 50% 0.5 ns after their fall times, and the strobe pin at
# 50.5 ns and 250.5 ns, so a fall at 62 ns is 12 ns and one at 258 ns is 8 ns.
check "decision time is the slower strobe, first strobe slower" {
  expect_near [decision_ns decision_first {}] 12.0 0.02
}

check "decision time is the slower strobe, second strobe slower" {
  expect_near [decision_ns decision_second {setn_fall1=54n setp_fall2=275n}] 25.0 0.02
}

check "a decision late in the strobe still counts" {
  expect_near [decision_ns decision_late {setn_fall1=140n setp_fall2=252n}] 90.0 0.02
}

check "the wrong set output in the first strobe gives no figure" {
  set lines [decision_case decision_swapped {setn_fall1=1 setp_fall1=62n}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

check "both set outputs falling gives no figure" {
  set lines [decision_case decision_both {setp_fall1=70n}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

check "a set output that falls after its strobe gives no figure" {
  set lines [decision_case decision_after {setp_fall2=360n}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

check "cmp that disagrees with the first decision gives no figure" {
  set lines [decision_case decision_cmp_first {cmp1=0}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

check "cmp that disagrees with the second decision gives no figure" {
  set lines [decision_case decision_cmp_second {cmp2=1.8}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

# Strobes 3 and 4 cross 50% at 450.5 ns and 650.5 ns, so falls at 462 ns and 660 ns are 12 ns and
# 10 ns.
check "the high-tap decision time is the slower of strobes 3 and 4, either one slower" {
  expect_near [decision_ns decision_high {} decision_high_ns] 12.0 0.02
  expect_near [decision_ns decision_high_second {setn_fall3=455n setp_fall4=675n} decision_high_ns] 25.0 0.02
  expect_near [decision_ns decision_high_first {setn_fall3=470n setp_fall4=656n} decision_high_ns] 20.0 0.02
}

check "the two pairs of strobes give their own figures" {
  set lines [decision_case decision_pairs {setn_fall1=80n setn_fall3=455n setp_fall4=656n}]
  expect_near [dict get [spice_session::values $lines decision_ns] decision_ns] 30.0 0.02
  expect_near [dict get [spice_session::values $lines decision_high_ns] decision_high_ns] 6.0 0.02
}

check "a wrong decision in strobe 3 or 4 gives no high-tap figure" {
  set lines [decision_case decision_high_swapped {setn_fall3=1 setp_fall3=462n}]
  expect_error {spice_session::values $lines decision_high_ns} "*missing*"
  expect_near [dict get [spice_session::values $lines decision_ns] decision_ns] 12.0 0.02
  set lines [decision_case decision_high_cmp {cmp4=1.8}]
  expect_error {spice_session::values $lines decision_high_ns} "*missing*"
}

check "two strobes give no high-tap figure" {
  set lines [decision_case decision_two_strobes {strobes=2}]
  expect_error {spice_session::values $lines decision_high_ns} "*missing*"
  expect_near [dict get [spice_session::values $lines decision_ns] decision_ns] 12.0 0.02
}

check "a single strobe gives no figure" {
  set lines [decision_case decision_one_strobe {strobes=1}]
  expect_error {spice_session::values $lines decision_ns} "*missing*"
}

check "a deck without the set outputs gives no figure" {
  global root
  set folder [file join $root build tests]
  file mkdir $folder
  set deck [file join $folder decision_garbled.sp]
  set channel [open $deck w]
  puts $channel "strongarm decision measurement without a comparator"
  puts $channel ".control\nset num_threads=1\n.endc"
  puts $channel "Vstrobe strobe 0 pulse(0 1.8 50n 1n 1n 99n 200n)"
  puts $channel "Vcmp cmp 0 0"
  puts $channel ".control\ntran 0.05n 400n\n.endc"
  puts $channel ".include [file join $root benches lib strongarm_decision_measure.spi]"
  puts $channel ".end"
  close $channel
  catch {exec ngspice -b $deck 2>@1} output
  expect_error {spice_session::values [split $output \n] decision_ns} "*missing*"
}
