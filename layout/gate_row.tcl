# Drawing helpers, the transmission gate and the power-down clamp, shared by the reference leg and the mux

proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# Generates a kit device cell and returns its name, without leaving an instance behind.
proc generate {name args} {
  box 0um 0um 0um 0um
  magic::gencell sky130::$name generated {*}$args
  select cell generated
  set definition [instance list celldef generated]
  delete
  return $definition
}

# places a cell with its own origin at x y
proc place {definition x y} {
  box 0um 0um 0um 0um
  getcell $definition child 0 0 parent $x $y
}

proc device {name x y args} {
  place [generate $name {*}$args] $x $y
}

proc port_label {name layer x1 y1 x2 y2 index} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make $index
}

# transmission gate, drawn into a cell of its own
# com and pin leave on metal2 at the top edge and sel at the bottom edge. The rails run
# edge to edge, so neighboring gates abut on them.
proc transmission_gate {name} {
  cellname create $name
  load $name

  # switch: two 10 um fingers around the shared com drain
  device sky130_fd_pr__nfet_01v8 1.3 7.5 w 10 l 0.15 nf 2 guard 0
  device sky130_fd_pr__pfet_01v8 3.5 11.0 w 2 l 0.15 guard 0 topc 0 botc 1

  # inverter for the PMOS gate
  device sky130_fd_pr__nfet_01v8 5.4 3.6 w 0.42 l 0.15 guard 0
  device sky130_fd_pr__pfet_01v8 5.4 8.0 w 0.84 l 0.15 guard 0 topc 0 botc 1

  # The kit contacts the two fingers at opposite ends, so poly joins them at both ends.
  rect poly 0.895 12.61 1.705 12.94
  rect poly 0.895 2.06 1.705 2.39

  # The gate pads left unconnected by that are widened to the minimum metal area.
  rect metal1 1.395 12.66 2.05 12.89
  rect metal1 5.255 3.97 5.545 4.35
  rect metal1 5.255 7.0 5.545 7.555

  # wells and taps
  rect nwell 2.8 6.8 6.6 14.45
  rect psd 0.4 0.7 6.5 1.3
  rect li 0.4 0.7 6.5 1.3
  rect psc 0.55 0.75 6.35 0.92
  rect metal1 0.0 0.6 6.9 1.4
  rect mcon 0.55 1.08 6.35 1.25
  rect nsd 3.0 13.7 6.4 14.2
  rect li 3.0 13.7 6.4 14.2
  rect nsc 3.15 13.75 6.25 13.92
  rect metal1 0.0 13.6 6.9 14.3
  rect mcon 3.15 14.0 6.25 14.17

  # pin: outer fingers and the PMOS source, looped round the right side
  rect metal1 0.705 12.5 0.935 13.35
  rect metal1 0.705 13.05 2.5 13.35
  rect metal1 2.2 1.7 2.5 13.35
  rect metal1 1.665 1.7 2.5 1.95
  rect metal1 1.665 1.7 1.895 2.5
  rect metal1 2.5 11.0 3.395 11.3
  rect metal2 2.2 12.45 2.5 14.5
  rect via1 2.22 12.5 2.48 12.76

  # com: shared drain strapped on metal2, with the PMOS drain
  rect metal1 1.155 2.5 1.445 12.5
  rect metal2 1.15 2.7 1.45 12.3
  rect via1 1.17 2.75 1.43 12.25
  rect metal2 0.35 12.0 1.45 12.3
  rect metal2 0.35 12.0 0.65 14.5
  rect metal1 3.605 10.18 3.865 12.18
  rect metal2 1.15 10.5 3.865 10.8
  rect via1 3.605 10.5 3.865 10.8
  rect metal2 3.605 10.5 3.95 10.8

  # sel: switch gate and inverter input, out at the bottom edge
  rect metal1 0.885 2.08 1.235 2.34
  rect via1 0.93 2.08 1.19 2.34
  rect metal2 0.93 0.0 1.19 2.34
  rect metal2 0.85 2.0 5.61 2.42
  rect metal1 5.225 2.05 5.575 3.23
  rect via1 5.27 2.08 5.53 2.34
  rect li 5.235 4.0 5.565 7.525

  # selb: inverter output to the PMOS gate
  rect metal1 5.735 3.39 6.3 3.81
  rect metal1 6.0 3.39 6.3 8.3
  rect metal1 5.735 7.9 6.3 8.3
  rect metal1 3.355 5.3 6.3 5.6
  rect metal1 3.355 5.3 3.645 9.975

  # inverter supplies
  rect metal1 4.5 3.39 5.295 3.81
  rect metal1 4.5 1.2 4.8 3.81
  rect metal1 5.065 8.6 5.295 13.8
}

# metal2 from the top of a gate up to a metal3 bus, through one via2
proc bus_via {x bus} {
  set y1 [expr {[lindex $bus 0] + 0.25}]
  rect metal2 $x 14.4 [expr {$x + 0.3}] [expr {$y1 + 0.45}]
  rect via2 $x $y1 [expr {$x + 0.3}] [expr {$y1 + 0.3}]
}

# left edges of the gate's com and pin wires where they leave its top edge
set gate_com_x 0.35
set gate_pin_x 2.2

# power-down clamp in a slot of its own, drawn as a gate's inverter NMOS with its own tap
# The gate leaves on metal2 at the bottom edge and the drain on metal2 at the top of the row.
proc clamp {x name} {
  device sky130_fd_pr__nfet_01v8 [expr {$x + 5.4}] 3.6 w 0.42 l 0.15 guard 0
  identify $name
  foreach {layer x1 y1 x2 y2} {
    psd 0.4 0.7 6.5 1.3
    li 0.4 0.7 6.5 1.3
    psc 0.55 0.75 6.35 0.92
    mcon 0.55 1.08 6.35 1.25
    metal1 5.255 3.97 5.545 4.35
    metal1 5.225 2.05 5.575 3.23
    via1 5.27 2.08 5.53 2.34
    metal2 5.27 0.0 5.53 2.34
    metal2 5.19 2.0 5.61 2.42
    metal1 4.5 3.39 5.295 3.81
    metal1 4.5 1.2 4.8 3.81
    metal1 5.735 3.39 6.3 3.81
    via1 5.92 3.47 6.18 3.73
    metal2 5.9 3.42 6.2 14.4
  } {
    rect $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
  }
}
