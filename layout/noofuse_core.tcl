# noofuse_core: the four blocks placed and wired inside a vdda ring and a vss ring

drc off
units microns
snap internal
set root [pwd]

proc um {value} {
  return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
      [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

# A path is drawn as one rectangle a segment, each running half a width past its points, so
# that the corners fill.
proc path {layer width points} {
  set half [expr {$width / 2.0}]
  foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
    if {$x2 eq ""} break
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
  }
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The metal3 pad is wider than via2's, because on a stacked via it is all the metal3 there is
# and must meet the area rule.
proc via3 {x y} {
  rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# stacked tie, metal1 to metal4
proc tie {x1 y1 x2 y2} {
  foreach layer {metal1 metal2 metal3 metal4} {
    rect $layer $x1 $y1 $x2 $y2
  }
  foreach layer {via1 via2 via3} {
    rect $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
  }
}

proc pin {name index layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  if {$index > 0} {
    port make $index
  }
}

# blocks
# Every block brings its own generated device cells. Those are renamed after each read, so
# that two blocks never share one by name.
foreach block {sccm_mirror ref_leg fuse_mux strongarm} {
  set before [cellname list allcells]
  gds read $root/build/gds/$block.gds
  foreach cell [cellname list allcells] {
    if {$cell ni $before && [string match sky130_fd_pr__* $cell]} {
      cellname rename $cell ${block}_$cell
    }
  }
}
cellname create noofuse_core
load noofuse_core

proc place {cell name x y} {
  box 0um 0um 0um 0um
  getcell $cell child 0 0 parent [um $x] [um $y]
  identify $name
}

# block sizes and slots
# Both rows are cut into 6.9 um slots, the mux's from its west edge and the reference leg's
# from 2.325 um in. A select pin lies 1.06 um into its slot and a fuse pin 2.35 um.
set ref_width 376.55
set mux_width 138.0
set mirror_width 94.5
set comparator_length 82.54
set comparator_half 22.31
proc mux_slot {slot} {
  return [expr {$::row_x + 6.9 * $slot}]
}
proc ref_slot {slot} {
  return [expr {$::row_x + 2.325 + 6.9 * $slot}]
}

# floorplan
# The reference leg and the mux share their west edge. com and sense leave them at equal
# heights above and below the comparator's axis, so their two routes are mirror images.
set width 522.0
set height 117.0
set row_x 115.0
set ref_y 10.0
set channel 28.0
set mux_y [expr {$ref_y + 26.6 + $channel}]
set sense_y [expr {$ref_y + 17.0}]
set com_y [expr {$mux_y + 17.0}]
set axis [expr {($sense_y + $com_y) / 2.0}]
set reach [expr {$com_y - $axis}]

place ref_leg xreference $row_x $ref_y
place fuse_mux xmux $row_x $mux_y

# comparator
# It is turned a quarter clockwise, so that its inputs face the rows with com above.
set comparator_x 94.0
place strongarm xcomparator $comparator_x $axis
select cell xcomparator
clockwise 90
select cell xcomparator
move to [um [expr {$comparator_x - $comparator_length}]] [um [expr {$axis - $comparator_half}]]
select clear

# comparator coordinates in the core
proc comparator {x y} {
  return [list [expr {$::comparator_x + $y}] [expr {$::axis - $x}]]
}

# mirror
# It is flipped to face its outputs east, with out_fuse level with com.
set mirror_x 11.5
set mirror_y [expr {$com_y - 2.8}]
set mirror_east [expr {$mirror_x + $mirror_width}]
place sccm_mirror xmirror $mirror_x $mirror_y
select cell xmirror
sideways
select cell xmirror
move to [um $mirror_x] [um $mirror_y]
select clear

# rings
foreach {inner outer} {0.0 2.0 3.0 5.0} {
  rect metal4 $inner $inner [expr {$width - $inner}] $outer
  rect metal4 $inner [expr {$height - $outer}] [expr {$width - $inner}] [expr {$height - $inner}]
  rect metal4 $inner $inner $outer [expr {$height - $inner}]
  rect metal4 [expr {$width - $outer}] $inner [expr {$width - $inner}] [expr {$height - $inner}]
}

# com and sense
# Each runs 0.8 um wide between vss lines 0.6 um away, west from its row, then towards the
# axis and west again into the comparator, whose inputs are 3.6 um either side of it. A line
# on the near side of each route joins a wide vss strip between the two final runs. side is
# 1 for com and -1 for sense.
set jog_x [expr {$mirror_east + 4.0}]
set input_x [lindex [comparator -3.6 -2.245] 0]
set rail_x [expr {$comparator_x - 0.5}]
proc level {side offset} {
  return [expr {$::axis + $side * $offset}]
}
foreach side {1 -1} {
  path metal3 0.8 [list $row_x [level $side $reach] $jog_x [level $side $reach] \
      $jog_x [level $side 3.6] $input_x [level $side 3.6]]
  path metal3 0.8 [list [expr {$row_x - 0.4}] [level $side [expr {$reach - 1.4}]] \
      [expr {$jog_x + 1.4}] [level $side [expr {$reach - 1.4}]] \
      [expr {$jog_x + 1.4}] [level $side 2.6]]
  set far [list [expr {$row_x - 0.4}] [level $side [expr {$reach + 1.4}]] \
      [expr {$jog_x - 1.4}] [level $side [expr {$reach + 1.4}]]]
  set near [list [expr {$jog_x - 1.4}] [level $side 5.0] $rail_x [level $side 5.0]]
  if {$side > 0} {
    # The mirror's outputs enter between the two pieces of com's outer line.
    path metal3 0.8 $far
    rect metal3 [expr {$jog_x - 1.8}] [level 1 [expr {$reach + 0.65}]] \
        [expr {$jog_x - 1.0}] [level 1 [expr {$reach + 1.4}]]
    path metal3 0.8 [concat [list [expr {$jog_x - 1.4}] [level 1 [expr {$reach - 2.05}]]] $near]
  } else {
    path metal3 0.8 [concat $far $near]
  }
  foreach {x y} [comparator [expr {-3.6 * $side}] -2.245] {
    via1 $x $y
    via2 $x $y
  }
}
rect metal3 $rail_x [expr {$axis - 2.6}] [expr {$jog_x + 1.8}] [expr {$axis + 2.6}]

# shields to comparator vss
foreach offset {-5.0 -1.5 0.0 1.5 5.0} {
  via1 [expr {$comparator_x - 0.2}] [expr {$axis + $offset}]
  via2 [expr {$comparator_x - 0.2}] [expr {$axis + $offset}]
}

# mirror outputs
# out_fuse runs straight into com's corner, between lines on the mirror's own vss shields.
# out_ref drops to metal2 at once, passes under com's route and runs down to top.
rect metal3 $mirror_east [expr {$com_y - 0.25}] $jog_x [expr {$com_y + 0.25}]
rect metal3 $mirror_east [expr {$com_y + 0.65}] [expr {$jog_x - 1.0}] [expr {$com_y + 1.05}]
rect metal3 $mirror_east [expr {$com_y - 2.05}] [expr {$jog_x - 1.0}] [expr {$com_y - 1.65}]
rect metal3 $mirror_east [expr {$com_y - 1.25}] [expr {$mirror_east + 0.85}] [expr {$com_y - 0.75}]
via2 [expr {$mirror_east + 0.6}] [expr {$com_y - 1.0}]
set top_x [expr {$jog_x + 3.0}]
set top_y [expr {$ref_y + 27.6}]
set top_pin [expr {[ref_slot 1] + 2.35}]
path metal2 0.4 [list [expr {$mirror_east + 0.6}] [expr {$com_y - 1.0}] $top_x [expr {$com_y - 1.0}] \
    $top_x $top_y $top_pin $top_y]
rect metal2 [expr {$top_pin - 0.15}] [expr {$ref_y + 26.2}] [expr {$top_pin + 0.15}] $top_y

# mux controls
# Each line drops from the mux into the channel and runs east past the reference leg, then
# south to the edge. The westmost takes the lowest track and the westmost column, so no two
# lines cross.
set lines [list discharge [expr {[mux_slot 0] + 2.6}] apd [expr {[mux_slot 0] + 5.4}]]
for {set channel_index 0} {$channel_index <= 16} {incr channel_index} {
  lappend lines sel$channel_index [expr {[mux_slot [expr {2 + $channel_index}]] + 1.06}]
}
set column_x0 [expr {$row_x + $ref_width + 1.45}]
set track 0
foreach {name x} $lines {
  set y [expr {$ref_y + 29.2 + 1.2 * $track}]
  set column [expr {$column_x0 + 1.2 * $track}]
  rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$mux_y + 0.5}]
  via2 $x $y
  path metal3 0.4 [list $x $y $column $y]
  via2 $column $y
  dict set column_of $name $column
  if {$name eq "apd"} {
    path metal2 0.4 [list $column $y $column 7.5]
    via2 $column 7.5
  } else {
    path metal2 0.4 [list $column $y $column 0.2]
  }
  incr track
}

# fuse and cal pins
for {set channel_index 0} {$channel_index <= 16} {incr channel_index} {
  set x [expr {[mux_slot [expr {2 + $channel_index}]] + 2.35}]
  rect metal2 [expr {$x - 0.15}] [expr {$mux_y + 16.9}] [expr {$x + 0.15}] $height
}

# reference leg selects
set ref_pins {}
foreach {name slot} {margin_sel0 33 margin_sel1 22 margin_sel2 1} {
  lappend ref_pins $name [expr {[ref_slot $slot] + 1.06}]
}
for {set trim 0} {$trim < 16} {incr trim} {
  lappend ref_pins trim_sel$trim [expr {[ref_slot [expr {37 + $trim}]] + 1.06}]
}
foreach {name x} $ref_pins {
  rect metal2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] [expr {$ref_y + 0.5}]
}

# apd to all three blocks
set apd_x 9.4
set apd_ref [expr {[ref_slot 34] + 5.4}]
path metal2 0.4 [list [expr {$mirror_x + 0.3}] [expr {$mirror_y + 26.6}] $apd_x [expr {$mirror_y + 26.6}] $apd_x 0.2]
via2 $apd_x 7.5
path metal3 0.4 [list $apd_x 7.5 [dict get $column_of apd] 7.5]
rect metal2 [expr {$apd_ref - 0.13}] 7.3 [expr {$apd_ref + 0.13}] [expr {$ref_y + 0.5}]
via2 $apd_ref 7.5

# strobe and cmp
# They leave the comparator's west end on metal4, the one layer its drawing leaves free there.
set strobe_x 7.0
set cmp_x 8.2
lassign [comparator -0.56 -78.07] x y
via2 $x $y
via3 $x $y
path metal4 0.4 [list $x $y $strobe_x $y]
via3 $strobe_x $y
via2 $strobe_x $y
path metal2 0.4 [list $strobe_x $y $strobe_x 0.2]
lassign [comparator 4.8 -75.67] x y
via3 $x $y
path metal4 0.4 [list $x $y $cmp_x $y]
via3 $cmp_x $y
via2 $cmp_x $y
path metal2 0.4 [list $cmp_x $y $cmp_x 0.2]

# iref
set iref_y [expr {$mirror_y + 22.7}]
via2 [expr {$mirror_x + 1.0}] $iref_y
rect metal3 0.0 [expr {$iref_y - 0.2}] [expr {$mirror_x + 1.2}] [expr {$iref_y + 0.2}]

# reference leg ties
set ref_east [expr {$row_x + $ref_width - 0.55}]
rect metal1 0.4 [expr {$ref_y + 0.6}] $row_x [expr {$ref_y + 1.4}]
tie 0.4 [expr {$ref_y + 0.6}] 1.6 [expr {$ref_y + 1.4}]
rect metal1 3.4 [expr {$ref_y + 13.6}] $row_x [expr {$ref_y + 14.3}]
tie 3.4 [expr {$ref_y + 13.6}] 4.6 [expr {$ref_y + 14.3}]
rect metal1 $ref_east [expr {$ref_y + 0.6}] [expr {$width - 0.4}] [expr {$ref_y + 1.4}]
tie [expr {$width - 1.6}] [expr {$ref_y + 0.6}] [expr {$width - 0.4}] [expr {$ref_y + 1.4}]
rect metal1 $ref_east [expr {$ref_y + 13.6}] [expr {$width - 3.4}] [expr {$ref_y + 14.3}]
tie [expr {$width - 4.6}] [expr {$ref_y + 13.6}] [expr {$width - 3.4}] [expr {$ref_y + 14.3}]

# mux ties
set mux_east [expr {$row_x + $mux_width}]
rect metal1 [expr {$mux_east - 1.0}] [expr {$mux_y + 0.6}] [expr {$mux_east + 5.0}] [expr {$mux_y + 1.4}]
rect metal1 [expr {$mux_east - 1.0}] [expr {$mux_y + 13.6}] [expr {$mux_east + 3.0}] [expr {$mux_y + 14.3}]
foreach {x y ring} [list [expr {$mux_east + 4.3}] [expr {$mux_y + 1.0}] 1.0 \
    [expr {$mux_east + 2.3}] [expr {$mux_y + 13.95}] 4.0] {
  via1 $x $y
  rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$height - $ring}]
  tie [expr {$x - 0.3}] [expr {$height - $ring - 0.6}] [expr {$x + 0.3}] [expr {$height - $ring + 0.6}]
}

# comparator ties
foreach offset {-9.5 9.5} {
  set y [expr {$axis + $offset}]
  rect metal1 0.4 [expr {$y - 0.3}] [expr {$comparator_x - $comparator_length + 0.5}] [expr {$y + 0.3}]
  tie 0.4 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}]
}
lassign [comparator 8.7 -28.3] x y
via1 $x $y
via2 $x $y
via3 $x $y
rect metal4 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] [expr {$y + 0.2}]

# mirror ties
rect metal1 0.4 $mirror_y $mirror_x [expr {$mirror_y + 1.0}]
tie 0.4 $mirror_y 1.6 [expr {$mirror_y + 1.0}]
set x [expr {$mirror_east + 0.8}]
rect metal1 [expr {$mirror_east - 0.5}] [expr {$mirror_y + 29.7}] [expr {$x + 0.3}] [expr {$mirror_y + 30.7}]
via1 $x [expr {$mirror_y + 30.2}]
rect metal2 [expr {$x - 0.3}] [expr {$mirror_y + 30.2}] [expr {$x + 0.3}] [expr {$height - 4.0}]
tie [expr {$x - 0.3}] [expr {$height - 4.6}] [expr {$x + 0.3}] [expr {$height - 3.4}]

# ports, in the schematic's order
set middle [expr {$height / 2.0}]
pin vdda 1 metal4 3.0 [expr {$middle - 1.0}] 5.0 [expr {$middle + 1.0}]
pin vss 2 metal4 0.0 [expr {$middle - 1.0}] 2.0 [expr {$middle + 1.0}]
pin iref 3 metal3 0.0 [expr {$iref_y - 0.2}] 0.5 [expr {$iref_y + 0.2}]
pin apd 4 metal2 [expr {$apd_x - 0.2}] 0.0 [expr {$apd_x + 0.2}] 0.5
pin strobe 5 metal2 [expr {$strobe_x - 0.2}] 0.0 [expr {$strobe_x + 0.2}] 0.5
set x [dict get $column_of discharge]
pin discharge 6 metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
set index 7
for {set channel_index 0} {$channel_index <= 16} {incr channel_index} {
  set x [dict get $column_of sel$channel_index]
  pin sel$channel_index $index metal2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.5
  incr index
}
foreach name {trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
    trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
    margin_sel0 margin_sel1 margin_sel2} {
  set x [dict get $ref_pins $name]
  pin $name $index metal2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.5
  incr index
}
for {set channel_index 0} {$channel_index <= 16} {incr channel_index} {
  set name [expr {$channel_index < 16 ? "fuse$channel_index" : "cal"}]
  set x [expr {[mux_slot [expr {2 + $channel_index}]] + 2.35}]
  pin $name $index metal2 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
  incr index
}
pin cmp $index metal2 [expr {$cmp_x - 0.2}] 0.0 [expr {$cmp_x + 0.2}] 0.5

# probed inner nets
set x [expr {($input_x + $jog_x) / 2.0}]
pin com 0 metal3 [expr {$x - 0.2}] [level 1 3.4] [expr {$x + 0.2}] [level 1 3.8]
pin sense 0 metal3 [expr {$x - 0.2}] [level -1 3.8] [expr {$x + 0.2}] [level -1 3.4]
foreach {name offset} {setp_b -7.5 setn_b 7.5} {
  lassign [comparator $offset -78.07] x y
  rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  pin $name 0 metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

select top cell
gds write $root/build/gds/noofuse_core.gds
quit -noprompt
