# Mux channel on-resistance on stand-in channels with known answers

source [file join $root benches lib spice_session.tcl]

proc mux_block_case {name lines} {
  return [measure_case $name mux_block_measure.spi $lines]
}

proc mux_block_channel {base slope {extra {}}} {
  global root
  set lines [list ".param r_base=$base r_slope=$slope" ".include [file join $root tests cases mux_block_channel.spi]"]
  return [concat $lines $extra]
}

proc mux_block_figure {name lines} {
  return [dict get [spice_session::values [mux_block_case $name $lines] {on_resistance_ohm}] on_resistance_ohm]
}

check "on-resistance of a fixed 150 Ohm channel" {
  expect_near [mux_block_figure mux_block_fixed [mux_block_channel 150 0]] 150 0.01
}

# 100 Ohm at a pin of 0 V and 220 Ohm at 0.6 V, then 300 Ohm falling to 180 Ohm
check "on-resistance rising with the pin voltage is taken at the top of the sweep" {
  expect_near [mux_block_figure mux_block_rising [mux_block_channel 100 200]] 220 0.01
}

check "on-resistance falling with the pin voltage is taken at the bottom of the sweep" {
  expect_near [mux_block_figure mux_block_falling [mux_block_channel 300 -200]] 300 0.01
}

check "on-resistance without a com node prints nothing" {
  set lines {"Vpin fuse0 0 0" "Rchannel other fuse0 150" "Iother 0 other 50u"}
  expect_error {spice_session::values [mux_block_case mux_block_no_com $lines] {on_resistance_ohm}} "*missing*"
}

check "on-resistance without the pin source prints nothing" {
  set lines {"Vhold fuse0 0 0" "Rchannel com fuse0 150" "Icom 0 com 50u"}
  expect_error {spice_session::values [mux_block_case mux_block_no_source $lines] {on_resistance_ohm}} "*missing*"
}

# the source is swept, but fuse0 sits behind a divider and reaches only half the range
check "on-resistance with the pin short of 0.6 V prints nothing" {
  set lines {"Vpin swept 0 0" "Rupper swept fuse0 1k" "Rlower fuse0 0 1k" "Rchannel com fuse0 150" "Icom 0 com 50u"}
  expect_error {spice_session::values [mux_block_case mux_block_short_sweep $lines] {on_resistance_ohm}} "*missing*"
}

check "on-resistance with the current leaving the pin prints nothing" {
  set lines {"Vpin fuse0 0 0" "Rchannel com fuse0 150" "Icom com 0 50u"}
  expect_error {spice_session::values [mux_block_case mux_block_reversed $lines] {on_resistance_ohm}} "*missing*"
}

check "on-resistance with a failed sweep prints nothing" {
  set output [mux_block_case mux_block_failed [mux_block_channel 150 0 {"Vclash1 clash 0 1" "Vclash2 clash 0 2"}]]
  expect_error {spice_session::values $output {on_resistance_ohm}} "*missing*"
}
