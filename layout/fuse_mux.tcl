# fuse_mux: seventeen channels in one row on a com spine, a dummy channel at each end

drc off
units microns
snap internal

set pitch 6.9

source layout/gate_row.tcl
transmission_gate fuse_mux_gate

# top cell

cellname create fuse_mux
load fuse_mux

proc slot_x {slot} {
  global pitch
  return [expr {$slot * $pitch}]
}

# slot 0 holds the clamp and the discharge switch, slots 1 and 19 the dummies
set gates [list 1 dummy0]
for {set channel 0} {$channel <= 16} {incr channel} {
  lappend gates [expr {2 + $channel}] channel$channel
}
lappend gates 19 dummy1
foreach {slot name} $gates {
  place fuse_mux_gate [slot_x $slot] 0
  identify x$name
}

# supply rails and buses
set row_right [slot_x 20]
set vss_bus {15.2 16.0}
set com_bus {16.6 17.4}
set top_edge [lindex $com_bus 1]
rect metal1 0.0 0.6 $row_right 1.4
rect metal1 0.0 13.6 $row_right 14.3
rect metal3 0.0 [lindex $vss_bus 0] $row_right [lindex $vss_bus 1]
rect metal3 0.0 [lindex $com_bus 0] [expr {[slot_x 19] + 1.0}] [lindex $com_bus 1]

foreach {slot name} $gates {
  set x [slot_x $slot]
  switch -glob $name {
    channel* {
      bus_via [expr {$x + $gate_com_x}] $com_bus
      rect metal2 [expr {$x + $gate_pin_x}] 14.4 [expr {$x + $gate_pin_x + 0.3}] $top_edge
    }
    dummy* {
      bus_via [expr {$x + $gate_com_x}] $vss_bus
      bus_via [expr {$x + $gate_pin_x}] $vss_bus
      rect via1 [expr {$x + 0.93}] 0.87 [expr {$x + 1.19}] 1.13
    }
  }
}

# vss ties between the rail and the bus, at both ends
foreach x [list 0.6 [expr {[slot_x 19] + 6.1}]] {
  rect metal2 $x 0.6 [expr {$x + 0.6}] [lindex $vss_bus 1]
  rect via1 [expr {$x + 0.05}] 0.8 [expr {$x + 0.55}] 1.2
  rect via2 [expr {$x + 0.05}] [expr {[lindex $vss_bus 0] + 0.15}] [expr {$x + 0.55}] [expr {[lindex $vss_bus 1] - 0.15}]
}

# power-down clamp, as the one on sense in the reference leg
clamp [slot_x 0] xclamp
bus_via 5.9 $com_bus

# discharge switch beside it
device sky130_fd_pr__nfet_01v8 2.6 3.9 w 1 l 0.15 guard 0
identify xdischarge
foreach {layer x1 y1 x2 y2} {
  metal1 1.8 3.4 2.495 3.8
  metal1 1.8 1.2 2.1 3.8
  metal1 2.455 4.56 2.745 4.94
  metal1 2.425 2.05 2.775 3.24
  via1 2.47 2.08 2.73 2.34
  metal2 2.47 0.0 2.73 2.34
  metal2 2.39 2.0 2.81 2.42
  metal1 2.705 3.6 3.5 4.2
  via1 3.17 3.77 3.43 4.03
  metal2 3.15 3.72 3.45 14.4
} {
  rect $layer $x1 $y1 $x2 $y2
}
bus_via 3.15 $com_bus

# ports, in the schematic's order
port_label vdda metal1 0.0 13.6 1.0 14.3 1
port_label vss metal1 0.0 0.6 1.0 1.4 2
port_label apd metal2 5.27 0.0 5.53 0.5 3
port_label discharge metal2 2.47 0.0 2.73 0.5 4
set index 5
for {set channel 0} {$channel <= 16} {incr channel} {
  set x [expr {[slot_x [expr {2 + $channel}]] + 0.93}]
  port_label sel$channel metal2 $x 0.0 [expr {$x + 0.26}] 0.5 $index
  incr index
}
for {set channel 0} {$channel <= 16} {incr channel} {
  set name [expr {$channel < 16 ? "fuse$channel" : "cal"}]
  set x [expr {[slot_x [expr {2 + $channel}]] + $gate_pin_x}]
  port_label $name metal2 $x [expr {$top_edge - 0.5}] [expr {$x + 0.3}] $top_edge $index
  incr index
}
port_label com metal3 0.0 [lindex $com_bus 0] 1.0 [lindex $com_bus 1] $index

gds write build/gds/fuse_mux.gds
quit -noprompt
