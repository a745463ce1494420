# ref_leg: one row of 52 res_high_po units with end dummies, and a row of replica gates below it

drc off
units microns
snap internal

set pitch 6.9
set origin_x 2.325
set unit_y 22.0
set unit_offset 3.1

source layout/gate_row.tcl
transmission_gate ref_leg_gate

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

proc tap_wire {x y_top} {
  rect metal2 $x 14.4 [expr {$x + 0.3}] [expr {$y_top + 0.1}]
  rect via1 $x [expr {$y_top - 0.3}] [expr {$x + 0.3}] $y_top
}

set tap_low [expr {$head_low + 0.4}]
set tap_high [expr {$head_high - 0.1}]

foreach {slot name} $gates {
  set x [slot_x $slot]
  switch -glob $name {
    trim* {
      tap_wire [expr {$x + $gate_com_x}] $tap_low
      bus_via [expr {$x + $gate_pin_x}] $vss_bus
    }
    margin2 {
      bus_via [expr {$x + $gate_com_x}] $sense_bus
      tap_wire [expr {$x + $gate_pin_x}] $tap_high
    }
    margin* {
      bus_via [expr {$x + $gate_com_x}] $sense_bus
      tap_wire [expr {$x + $gate_pin_x}] $tap_low
    }
    dummy* {
      bus_via [expr {$x + $gate_com_x}] $sense_bus
      bus_via [expr {$x + $gate_pin_x}] $vss_bus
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

# sense clamp in the free slot right of margin0
set clamp_x [slot_x 34]
clamp $clamp_x xclamp
bus_via [expr {$clamp_x + 5.9}] $sense_bus

# ports, in the schematic's order
set top_x [expr {[slot_x 1] + $gate_pin_x}]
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
