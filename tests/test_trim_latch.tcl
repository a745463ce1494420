# The comparator's SR latch read from a held 1 on the kit's models, as drawn and with the planted
# latch fault applied to a copy of the cell

source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]

# One strobe with inp 2 mV below inn, so the decision is 0, from a latch holding cmp = 1
proc held_one_read {name cell} {
  global root env
  set folder [file join $root build tests]
  file mkdir $folder
  set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel "strongarm latch from a held 1"
  puts $channel ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  foreach file {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice
    continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice
    rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
  } {
    puts $channel ".include [file join $models $file]"
  }
  puts $channel ".include $cell"
  puts $channel "Vdda vdda 0 1.8"
  puts $channel "Vinp inp 0 0.149"
  puts $channel "Vinn inn 0 0.151"
  puts $channel "Vstrobe strobe 0 pulse(0 1.8 2n 0.5n 0.5n 100n 200n)"
  puts $channel "Xdut vdda 0 inp inn strobe cmp strongarm"
  puts $channel ".nodeset v(xdut.q)=1.8 v(xdut.qb)=0 v(cmp)=1.8"
  puts $channel ".option klu noinit"
  puts $channel ".end"
  close $channel

  set session [spice_session::open_deck $deck [file join $folder $name.log]]
  set status [catch {
    strobe_decision::read $session {setp_b v(xdut.setp_b) setn_b v(xdut.setn_b) cmp v(cmp)} 1.8 0.1n 102n 0.2n 1
  } message]
  spice_session::close_deck $session
  if {$status} {
    error $message
  }
  return $message
}

check "the drawn latch resets from a held 1" {
  expect_equal [held_one_read latch_held_one [file join $root cells strongarm.spice]] 0
}

check "a latch that cannot reset fails from a held 1" {
  set copy [file join $root build tests strongarm_no_reset.spice]
  exec patch -s -o $copy [file join $root cells strongarm.spice] \
    < [file join $root tests faults strongarm_latch_no_reset.patch]
  expect_error {held_one_read latch_no_reset $copy} "*cmp disagrees*"
}
