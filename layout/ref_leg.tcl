# ref_leg: one row of 52 res_high_po units with end dummies, and a row of replica gates below it

drc off
units microns
snap internal

set pitch 6.9
set origin_x 2.325
set unit_y 22.0
set unit_offset 3.1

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

# transmission gate, drawn once
# com and pin leave on metal2 at the top edge and sel at the bottom edge. The rails run
# edge to edge, so neighboring gates abut on them.

cellname create ref_leg_gate
load ref_leg_gate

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

# top cell

cellname create ref_leg
load ref_leg

proc slot_x {slot} {
  global pitch origin_x
  return [expr {$origin_x + $slot * $pitch}]
}

# resistor row: slot 0 and 53 are the dummies, slot k holds XRk
set unit [generate sky130_fd_pr__res_high_po_5p73 w 5.73 l 1.125 guard 0]
for {set slot 0} {$slot <= 53} {incr slot} {
  place $unit [expr {[slot_x $slot] + $unit_offset}] $unit_y
}

# Every unit runs top head to bottom head and the next unit starts at its top head again,
# so each tap is the bottom head of its unit and every tap wire is drawn alike.
set head_low [expr {$unit_y - 2.585}]
set head_high [expr {$unit_y + 2.585}]
for {set slot 1} {$slot < 52} {incr slot} {
  set x [slot_x $slot]
  rect metal1 [expr {$x + 5.8}] [expr {$unit_y - 2.0}] [expr {$x + 6.8}] [expr {$unit_y - 1.4}]
  rect metal1 [expr {$x + 6.3}] [expr {$unit_y - 2.0}] [expr {$x + 6.8}] [expr {$unit_y + 1.9}]
  rect metal1 [expr {$x + 6.3}] [expr {$unit_y + 1.3}] [expr {$x + 7.4}] [expr {$unit_y + 1.9}]
}

# guard ring on vss
set ring_bottom 18.0
set ring_top 25.6
set ring_left [expr {$origin_x - 2.2}]
set ring_right [expr {[slot_x 54] + 1.5}]
set ring [list \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
    $ring_left $ring_top $ring_right [expr {$ring_top + 0.5}] \
    $ring_left $ring_bottom [expr {$ring_left + 0.5}] [expr {$ring_top + 0.5}] \
    [expr {$ring_right - 0.5}] $ring_bottom $ring_right [expr {$ring_top + 0.5}]]
foreach {x1 y1 x2 y2} $ring {
  rect psd $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
  rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# dummy units tied to the ring
set x [slot_x 0]
rect metal1 [expr {$ring_left + 0.5}] $head_low [expr {$x + $unit_offset - 2.0}] $head_high
set x [slot_x 53]
rect metal1 [expr {$x + $unit_offset + 2.0}] $head_low [expr {$ring_right - 0.5}] $head_high

# gate row, each trim and margin gate under the unit that carries its tap
# A dummy sits left of trim0, so every trim switch has the same neighboring well.
set gates {}
lappend gates 1 margin2 37 trim0
for {set trim 1} {$trim < 16} {incr trim} {
  lappend gates [expr {37 + $trim}] trim$trim
}
lappend gates 22 margin1 33 margin0 36 dummy13
for {set dummy 0} {$dummy < 13} {incr dummy} {
  lappend gates [expr {2 + $dummy}] dummy$dummy
}
foreach {slot name} $gates {
  place ref_leg_gate [slot_x $slot] 0
  identify x$name
}

# supply rails and buses, out to the left edge for the ports
set row_left 0.0
set row_right [expr {[slot_x 54] + 1.5}]
rect metal1 $row_left 0.6 $row_right 1.4
rect metal1 $row_left 13.6 $row_right 14.3
set vss_bus {15.2 16.0}
set sense_bus {16.6 17.4}
rect metal3 $row_left [lindex $vss_bus 0] $row_right [lindex $vss_bus 1]
# sense ends before the trim gates to keep its wiring capacitance down
rect metal3 $row_left [lindex $sense_bus 0] [slot_x 37] [lindex $sense_bus 1]

proc bus_via {x bus} {
  set y1 [expr {[lindex $bus 0] + 0.25}]
  rect metal2 $x 14.4 [expr {$x + 0.3}] [expr {$y1 + 0.45}]
  rect via2 $x $y1 [expr {$x + 0.3}] [expr {$y1 + 0.3}]
}

proc tap_wire {x y_top} {
  rect metal2 $x 14.4 [expr {$x + 0.3}] [expr {$y_top + 0.1}]
  rect via1 $x [expr {$y_top - 0.3}] [expr {$x + 0.3}] $y_top
}

set tap_low [expr {$head_low + 0.4}]
set tap_high [expr {$head_high - 0.1}]
set com_x 0.35
set pin_x 2.2

foreach {slot name} $gates {
  set x [slot_x $slot]
  switch -glob $name {
    trim* {
      tap_wire [expr {$x + $com_x}] $tap_low
      bus_via [expr {$x + $pin_x}] $vss_bus
    }
    margin2 {
      bus_via [expr {$x + $com_x}] $sense_bus
      tap_wire [expr {$x + $pin_x}] $tap_high
    }
    margin* {
      bus_via [expr {$x + $com_x}] $sense_bus
      tap_wire [expr {$x + $pin_x}] $tap_low
    }
    dummy* {
      bus_via [expr {$x + $com_x}] $sense_bus
      bus_via [expr {$x + $pin_x}] $vss_bus
      rect via1 [expr {$x + 0.93}] 0.87 [expr {$x + 1.19}] 1.13
    }
  }
}

# vss ties between the gate rail, the bus and the ring
foreach x [list [expr {$origin_x - 1.3}] [expr {[slot_x 18] + 1.0}] [expr {[slot_x 30] + 1.0}] [expr {[slot_x 54] + 0.4}]] {
  rect metal2 $x 0.6 [expr {$x + 0.6}] [expr {$ring_bottom + 0.55}]
  rect via1 [expr {$x + 0.05}] 0.8 [expr {$x + 0.55}] 1.2
  rect via2 [expr {$x + 0.05}] [expr {[lindex $vss_bus 0] + 0.15}] [expr {$x + 0.55}] [expr {[lindex $vss_bus 1] - 0.15}]
  rect via1 [expr {$x + 0.05}] $ring_bottom [expr {$x + 0.55}] [expr {$ring_bottom + 0.5}]
}

# sense capacitor, bottom plate on the vss bus and top plate on the sense bus
set cap_x [slot_x 27]
set cap_y 7.0
place [generate sky130_fd_pr__cap_mim_m3_1 w 7.4 l 7.4] $cap_x $cap_y
identify xcpin
rect metal3 [expr {$cap_x + 2.0}] [expr {$cap_y + 3.8}] [expr {$cap_x + 4.63}] [lindex $vss_bus 1]
rect metal4 [expr {$cap_x - 3.5}] [expr {$cap_y + 3.4}] [expr {$cap_x - 1.5}] [lindex $sense_bus 1]
rect via3 [expr {$cap_x - 3.3}] [expr {[lindex $sense_bus 0] + 0.2}] [expr {$cap_x - 1.7}] [expr {[lindex $sense_bus 1] - 0.2}]

# sense clamp in the free slot right of margin0, drawn as a gate's inverter NMOS with its own tap
set clamp_x [slot_x 34]
device sky130_fd_pr__nfet_01v8 [expr {$clamp_x + 5.4}] 3.6 w 0.42 l 0.15 guard 0
identify xclamp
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
  rect $layer [expr {$clamp_x + $x1}] $y1 [expr {$clamp_x + $x2}] $y2
}
bus_via [expr {$clamp_x + 5.9}] $sense_bus

# ports, in the schematic's order
set top_x [expr {[slot_x 1] + $pin_x}]
rect metal2 $top_x $tap_high [expr {$top_x + 0.3}] [expr {$ring_top + 1.0}]
port_label vdda metal1 $row_left 13.6 [expr {$row_left + 1.0}] 14.3 1
port_label vss metal1 $row_left 0.6 [expr {$row_left + 1.0}] 1.4 2
port_label apd metal2 [expr {$clamp_x + 5.27}] 0.0 [expr {$clamp_x + 5.53}] 0.5 3
port_label top metal2 $top_x [expr {$ring_top + 0.6}] [expr {$top_x + 0.3}] [expr {$ring_top + 1.0}] 4
set index 5
foreach {name slot} {margin_sel0 33 margin_sel1 22 margin_sel2 1} {
  set x [expr {[slot_x $slot] + 0.93}]
  rect metal2 $x 0.0 [expr {$x + 0.26}] 0.5
  port_label $name metal2 $x 0.0 [expr {$x + 0.26}] 0.5 $index
  incr index
}
for {set trim 0} {$trim < 16} {incr trim} {
  set x [expr {[slot_x [expr {37 + $trim}]] + 0.93}]
  rect metal2 $x 0.0 [expr {$x + 0.26}] 0.5
  port_label trim_sel$trim metal2 $x 0.0 [expr {$x + 0.26}] 0.5 $index
  incr index
}
port_label sense metal3 $row_left [lindex $sense_bus 0] [expr {$row_left + 1.0}] [lindex $sense_bus 1] $index

gds write build/gds/ref_leg.gds
quit -noprompt
