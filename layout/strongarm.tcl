# strongarm comparator: kit devices placed by magic::gencell, wired with paint

load strongarm -force
snap internal
drc off

# um to internal units of 5 nm
proc u {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
  box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
      [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts
proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
  square via1 $x $y 0.13
}

# via1 with wide pads
proc via1_wide {x y} {
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  square via1 $x $y 0.13
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
  square metal3 $x $y 0.165
  square via2 $x $y 0.14
}

proc via3 {x y} {
  rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
  square metal4 $x $y 0.165
  square via3 $x $y 0.16
}

proc mcon {x y} {
  rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
  square mcon $x $y 0.085
}

# Latch nodes run side by side, so wires between vias stay at minimum width.
proc wire {x y1 y2} {
  rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

proc wire1 {x y1 y2} {
  rect metal1 [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# devices
# Every MOS has its own guard ring, and neighbours are placed so that their rings overlap.
proc device {name model w l cx cy {turn 0} {options {}} {lift 0}} {
  global devices
  set w [expr {double($w)}]
  set l [expr {double($l)}]
  box 0 0 0 0
  magic::gencell sky130::$model $name w $w l $l {*}$options
  select cell $name
  if {$turn} {clockwise 90}
  lassign [box values] x1 y1 x2 y2
  move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u [expr {$cy + $lift}]] - ($y2 - $y1) / 2}]
  select clear
  if {[string match *pfet* $model]} {
    set gate [expr {$w / 2 + 0.32}]
  } else {
    set gate [expr {$w / 2 + 0.275}]
  }
  # Vias of long devices sit outside the strip, away from the gate via.
  set strip [expr {$l / 2 + 0.145}]
  set via [expr {$strip + ($l >= 0.5 ? 0.115 : 0.035)}]
  dict set devices $name [dict create cx $cx cy $cy w $w \
    strip $strip via $via gate $gate half [expr {$l / 2 + 0.715}]]

  # A short gate's contact is under the m1 minimum area, so it grows away from the channel.
  if {!$turn && $l < 0.3} {
    foreach dir {-1 1} {
      rect metal1 [expr {$cx - 0.145}] [expr {$cy + $dir * ($gate - 0.115)}] \
                  [expr {$cx + 0.145}] [expr {$cy + $dir * ($gate + 0.175)}]
    }
  }
}

proc field {name key} {
  global devices
  return [dict get $devices $name $key]
}

# terminal points
# Side -1 is the left strip and +1 the right one; dir +1 is the top end.
proc strip_point {name side dir} {
  set x [expr {[field $name cx] + $side * [field $name via]}]
  set y [expr {[field $name cy] + $dir * ([field $name w] / 2 - 0.16)}]
  return [list $x $y]
}

# gate point
# A short gate's via sits beside it, over the tied strip.
proc gate_point {name dir {offset 0}} {
  set cx [field $name cx]
  set y [expr {[field $name cy] + $dir * [field $name gate]}]
  set x [expr {$cx + $offset}]
  if {$offset != 0} {
    rect metal1 $cx [expr {$y - 0.115}] $x [expr {$y + 0.115}]
  }
  return [list $x $y]
}

# channel tracks
proc track_y {channel net} {
  global slots
  return [dict get $slots $channel $net]
}

proc reach {channel net x} {
  global extent
  set key [list $channel $net]
  if {[dict exists $extent $key]} {
    lassign [dict get $extent $key] low high
    dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
  } else {
    dict set extent $key [list $x $x]
  }
}

# stub to a track
# A latch gate leaves its contact in m1, so that it never runs beside its drain in one layer.
proc hook {channel net point {layer metal2}} {
  global stubs
  lassign $point x y
  set ty [track_y $channel $net]
  if {$layer eq "metal2"} {
    via1 $x $y
    wire $x $y $ty
  } else {
    wire1 $x $y $ty
    via1 $x $ty
  }
  via2 $x $ty
  reach $channel $net $x
  lappend stubs [list $channel $net $x $y $ty $layer]
}

# straight across a channel
proc through {channel net top bottom {layer metal2}} {
  global slots
  lassign $top x y1
  lassign $bottom x2 y2
  if {$layer eq "metal2"} {
    via1 $x $y1
    via1 $x $y2
    wire $x $y1 $y2
  } else {
    wire1 $x $y1 $y2
  }
  if {[dict exists $slots $channel $net]} {
    set ty [track_y $channel $net]
    if {$layer ne "metal2"} {via1 $x $ty}
    via2 $x $ty
    reach $channel $net $x
  }
}

# stub onto a neighbour's via
proc join_hook {channel net point xjoin} {
  lassign $point x y
  set ty [track_y $channel $net]
  via1 $x $y
  wire $x $y $ty
  rect metal2 [expr {min($x, $xjoin) - 0.14}] [expr {$ty - 0.185}] [expr {max($x, $xjoin) + 0.14}] [expr {$ty + 0.185}]
}

# source tied to its ring
proc tie {name side} {
  set cx [field $name cx]
  set cy [field $name cy]
  set reach [expr {max([field $name w] / 2 - 0.1, 0.1)}]
  rect locali [expr {$cx + $side * [field $name strip]}] [expr {$cy - $reach}] \
              [expr {$cx + $side * [field $name half]}] [expr {$cy + $reach}]
}

# bar between facing strips
proc bar {name1 side1 name2 side2} {
  set x1 [expr {[field $name1 cx] + $side1 * [field $name1 strip]}]
  set x2 [expr {[field $name2 cx] + $side2 * [field $name2 strip]}]
  set y [field $name1 cy]
  rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.15}]
}

# ring to supply rail
proc strap {name side rail} {
  set x [expr {[field $name cx] + $side * [field $name half]}]
  set y [field $name cy]
  mcon $x $y
  rect metal1 $x [expr {$y - 0.2}] $rail [expr {$y + 0.2}]
}

# column between channels
# A column also spans its mirror's tracks, so that both have the same length and neighbours.
proc column {x tracks mirror} {
  set ys {}
  foreach {channel net} $tracks {
    set ty [track_y $channel $net]
    lappend ys $ty
    via2 $x $ty
    reach $channel $net $x
  }
  foreach {channel net} $mirror {
    lappend ys [track_y $channel $net]
  }
  wire $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

proc label_on {layer x y text} {
  square $layer $x $y 0.1
  box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
  label $text c $layer
  port make
}

set devices [dict create]
set extent [dict create]
set stubs {}

# vertical plan
# A channel lists its slots from the top, 0.8 um apart, each holding one net or the left and
# right nets of a mirrored pair. Crossing pairs are ordered as palindromes and fenced by vss
# shields (-) where their neighbours differ, so that every coupling has its mirror image.
set slots [dict create]
set shields {}

proc channel {name top names} {
  global slots shields
  set y $top
  foreach group $names {
    if {$group eq "-"} {
      lappend shields $y
    } else {
      foreach net $group {dict set slots $name $net $y}
    }
    set y [expr {$y - 0.8}]
  }
  return [expr {$y + 0.8}]
}

# device sizes, as in cells/strongarm.spice
set pair_w 6.0
set pair_l 1.5
set reset_l 0.5
set tail_w 0.6
set pair_x [expr {$pair_l / 2 + 0.715}]
set pair_outer [expr {$pair_l + 0.86}]

set bus_vss 0.0
set y_res -13.245
set y_cap -17.245
set last [channel ch0 -26.6 {{gp gn} strobe_b}]
set bus_vdda [expr {$last - 0.5}]
set y_tail [expr {$bus_vdda - 1.715}]
set y_a [expr {$y_tail - 1.715 - $pair_w / 2 - 0.835}]
set y_b [expr {$y_a - $pair_w - 0.95}]
set last [channel ch1 [expr {$y_b - $pair_w / 2 - 0.835 - 0.5}] {- gp dp dn gn}]
set last [channel ch2 [expr {$last - 0.8}] {- outp {dp dn} outn -}]
set y_c [expr {$last - 0.5 - 1.335}]
set y_d [expr {$y_c - 1.95}]
set last [channel mid [expr {$y_d - 1.335 - 0.5}] {outp {setp_b setn_b} outn}]
set y_e [expr {$last - 0.5 - 1.285}]
set y_f [expr {$y_e - 2.57}]
set last [channel ch5 [expr {$y_f - 1.285 - 0.5}] {- outp {dp dn} outn - strobe_b}]
set y_g [expr {$last - 0.5 - 1.83}]
set last [channel gh [expr {$y_g - 1.83 - 0.5}] {cmp qb q {setp_b setn_b} strobe_b}]
set y_h [expr {$last - 0.5 - 1.285}]
set bottom_y [expr {$y_h - 1.285 - 0.6}]

# column positions
set x_out 1.93
set x_dp 2.95
set x_gp 3.6
set x_side 4.0
set x_strobe_b 6.9
set x_set 7.5
set vdda_x 8.7
set vss_x 9.5

# input resistors and capacitors
set x_cap [expr {$x_gp + 0.91 + 0.4 + 8.68}]
device XRP sky130_fd_pr__res_high_po_0p69 0.69 20 -$x_gp $y_res
device XRN sky130_fd_pr__res_high_po_0p69 0.69 20 $x_gp $y_res
device XCP sky130_fd_pr__cap_mim_m3_1 15.5 15.5 -$x_cap $y_cap
device XCN sky130_fd_pr__cap_mim_m3_1 15.5 15.5 $x_cap $y_cap
select cell XCN
sideways
select clear

# tail, turned onto the centre line
device XT sky130_fd_pr__pfet_01v8 $tail_w 2 0 $y_tail 1

# input pair quad
# Gates are contacted on the outer sides only, to leave room for the drains to cross between
# the rows. Without one contact the generator puts the channel 0.18 um off the cell's centre.
device XI1A sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l -$pair_x $y_a 0 {botc 0} 0.18
device XI2A sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l $pair_x $y_a 0 {botc 0} 0.18
device XI2B sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l -$pair_x $y_b 0 {topc 0} -0.18
device XI1B sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l $pair_x $y_b 0 {topc 0} -0.18

# latch quads
# The nmos quad is the pmos quad upside down, so the B rows meet across the middle channel
# with equal gate and drain nets, as in an inverter.
device XLP1A sky130_fd_pr__pfet_01v8_lvt 1 0.5 -0.965 $y_c 0 {botc 0} 0.18
device XLP2A sky130_fd_pr__pfet_01v8_lvt 1 0.5 0.965 $y_c 0 {botc 0} 0.18
device XLP2B sky130_fd_pr__pfet_01v8_lvt 1 0.5 -0.965 $y_d 0 {topc 0} -0.18
device XLP1B sky130_fd_pr__pfet_01v8_lvt 1 0.5 0.965 $y_d 0 {topc 0} -0.18
device XLN2B sky130_fd_pr__nfet_01v8 1 0.5 -0.965 $y_e
device XLN1B sky130_fd_pr__nfet_01v8 1 0.5 0.965 $y_e
device XLN1A sky130_fd_pr__nfet_01v8 1 0.5 -0.965 $y_f
device XLN2A sky130_fd_pr__nfet_01v8 1 0.5 0.965 $y_f

# output inverters and resets
device XOP1 sky130_fd_pr__pfet_01v8 0.84 0.15 -$x_side $y_d
device XOP2 sky130_fd_pr__pfet_01v8 0.84 0.15 $x_side $y_d
set well [expr {$x_side + 1.055}]
rect nwell -$well [expr {$y_d - 1.6}] $well [expr {$y_c + 1.6}]
device XON1 sky130_fd_pr__nfet_01v8 0.42 0.15 -$x_side $y_e
device XON2 sky130_fd_pr__nfet_01v8 0.42 0.15 $x_side $y_e
set reset_pitch [expr {$reset_l + 1.43}]
device XRS3 sky130_fd_pr__nfet_01v8 0.42 $reset_l [expr {-$x_side - $reset_pitch}] $y_f
device XRS1 sky130_fd_pr__nfet_01v8 0.42 $reset_l -$x_side $y_f
device XRS2 sky130_fd_pr__nfet_01v8 0.42 $reset_l $x_side $y_f
device XRS4 sky130_fd_pr__nfet_01v8 0.42 $reset_l [expr {$x_side + $reset_pitch}] $y_f

# SR latch, driver, strobe inverter pfets
device XBP2 sky130_fd_pr__pfet_01v8 0.84 0.5 -3.685 $y_g
device XBP1 sky130_fd_pr__pfet_01v8 0.84 0.5 -1.755 $y_g
device XSIP sky130_fd_pr__pfet_01v8 2 0.15 0 $y_g
device XQP1 sky130_fd_pr__pfet_01v8 0.84 0.5 1.755 $y_g
device XQP2 sky130_fd_pr__pfet_01v8 0.84 0.5 3.685 $y_g
device XDP sky130_fd_pr__pfet_01v8 1.68 0.5 5.615 $y_g

# SR latch, driver, strobe inverter nfets
device XBN2 sky130_fd_pr__nfet_01v8 0.84 0.15 -3.16 $y_h
device XBN1 sky130_fd_pr__nfet_01v8 0.84 0.15 -1.58 $y_h
device XSIN sky130_fd_pr__nfet_01v8 1 0.15 0 $y_h
device XQN1 sky130_fd_pr__nfet_01v8 0.84 0.15 1.58 $y_h
device XQN2 sky130_fd_pr__nfet_01v8 0.84 0.15 3.16 $y_h
device XDN sky130_fd_pr__nfet_01v8 0.84 0.15 4.74 $y_h

# input networks
foreach {net side} {gp -1 gn 1} {
  set x [expr {$x_gp * $side}]
  set low [expr {$y_res - 11.0}]
  hook ch0 $net [list $x $low]
  via2 $x $low
  rect metal3 $x [expr {$low - 0.2}] [expr {($x_cap - 8.63) * $side}] [expr {$low + 0.2}]
}

# tail
# The outer strips of the pair are joined just beside them, clear of the wide gate contacts.
set tail_y [expr {$y_a + $pair_w / 2 + 0.9}]
set tail_x [expr {$pair_outer + 0.3}]
set half_w [expr {$pair_w / 2}]
foreach side {-1 1} {
  rect metal1 [expr {-$tail_x * $side}] [expr {$y_b - $half_w}] [expr {-($pair_outer + 0.125) * $side}] $tail_y
  foreach y [list $y_a $y_b] {
    rect metal1 [expr {-$tail_x * $side}] [expr {$y - $half_w}] [expr {-$pair_outer * $side}] [expr {$y + $half_w}]
  }
}
rect metal1 -$tail_x [expr {$tail_y - 0.15}] $tail_x [expr {$tail_y + 0.15}]
rect metal1 -0.15 $tail_y 0.15 [expr {$y_tail - 1.1}]
rect locali [expr {-$tail_w / 2}] [expr {$y_tail + 1.145}] [expr {$tail_w / 2}] [expr {$y_tail + 1.715}]
foreach side {-1 1} {
  hook ch0 strobe_b [list [expr {($tail_w / 2 + 0.32) * $side}] [expr {$y_tail + 0.6}]]
}

# dp and dn crossings
# The pair's drains and the pmos latch's sources cross between the rows of their quads. Each
# net runs in m1 from its upper device and in m2 to its lower one, so both see the same layers.
foreach middle [list [expr {$y_a - ($pair_w + 0.95) / 2}] [expr {$y_c - 0.975}]] {
  foreach side {-1 1} {
    set x [expr {0.57 * $side}]
    set turn [expr {$middle - 0.18 * $side}]
    set via_x [expr {0.25 * $side}]
    set low_x [expr {-0.65 * $side}]
    set low [expr {$middle - 0.635}]
    rect metal1 [expr {$x - 0.085}] [expr {$middle + 0.575}] [expr {$x + 0.085}] [expr {$turn - 0.13 * $side}]
    rect metal1 [expr {$x + 0.085 * $side}] [expr {$turn - 0.13}] $via_x [expr {$turn + 0.13}]
    via1_wide $via_x $turn
    rect metal2 $via_x [expr {$turn - 0.07}] [expr {$low_x - 0.07 * $side}] [expr {$turn + 0.07}]
    wire $low_x [expr {$turn + 0.07 * $side}] $low
    via1 $low_x $low
  }
}

# input pair
hook ch0 gp [gate_point XI1A 1]
hook ch0 gn [gate_point XI2A 1]
hook ch1 dn [strip_point XI2B 1 -1]
hook ch1 gn [gate_point XI2B -1]
hook ch1 dp [strip_point XI1B -1 -1]
hook ch1 gp [gate_point XI1B -1]

# pmos latch
hook ch2 dp [strip_point XLP1A 1 1]
hook ch2 outn [gate_point XLP1A 1] metal1
hook ch2 outp [strip_point XLP1A -1 1]
hook ch2 dn [strip_point XLP2A -1 1]
hook ch2 outp [gate_point XLP2A 1] metal1
hook ch2 outn [strip_point XLP2A 1 1]

# across the middle channel
foreach {side in out} {-1 outp outn 1 outn outp} {
  set pfet [expr {$side < 0 ? "XLP2B" : "XLP1B"}]
  set nfet [expr {$side < 0 ? "XLN2B" : "XLN1B"}]
  through mid $in [gate_point $pfet -1] [gate_point $nfet 1] metal1
  through mid $out [strip_point $pfet $side -1] [strip_point $nfet $side 1]
}
foreach {pfet nfet side in out} {XOP1 XON1 -1 outp setp_b XOP2 XON2 1 outn setn_b} {
  set offset [expr {0.56 * $side}]
  through mid $in [gate_point $pfet -1 $offset] [gate_point $nfet 1 $offset] metal1
  through mid $out [strip_point $pfet [expr {-$side}] -1] [strip_point $nfet [expr {-$side}] 1]
  tie $pfet $side
  tie $nfet $side
}

# nmos latch
foreach {name side} {XLN2B 1 XLN1B -1 XLN1A 1 XLN2A -1} {tie $name $side}
hook ch5 outn [gate_point XLN1A -1] metal1
hook ch5 outp [strip_point XLN1A -1 -1]
hook ch5 outp [gate_point XLN2A -1] metal1
hook ch5 outn [strip_point XLN2A 1 -1]

# reset switches
foreach {name side net} {XRS3 -1 dp XRS4 1 dn XRS1 -1 outp XRS2 1 outn} {
  hook ch5 $net [strip_point $name [expr {-$side}] -1]
  hook ch5 strobe_b [gate_point $name -1 0]
  tie $name $side
}

# SR latch and driver pfets
bar XBP2 1 XBP1 -1
bar XQP1 1 XQP2 -1
tie XBP2 -1
tie XBP1 1
tie XQP1 -1
tie XQP2 1
tie XDP 1
hook gh q [gate_point XBP2 -1]
hook gh qb [strip_point XBP1 -1 -1]
hook gh setp_b [gate_point XBP1 -1]
hook gh setn_b [gate_point XQP1 -1]
hook gh q [strip_point XQP1 1 -1]
hook gh qb [gate_point XQP2 -1]
hook gh cmp [strip_point XDP -1 -1]
hook gh qb [gate_point XDP -1]

# SR latch and driver nfets
# The set gates sit too close for two vias on one track, so each nfet joins its pfet's via.
bar XBN2 1 XBN1 -1
bar XQN1 1 XQN2 -1
tie XBN2 -1
tie XQN2 1
tie XDN 1
hook gh q [gate_point XBN2 1 -0.56]
join_hook gh setp_b [gate_point XBN1 1 -0.56] [lindex [gate_point XBP1 -1] 0]
hook gh qb [strip_point XBN1 1 1]
hook gh q [strip_point XQN1 -1 1]
join_hook gh setn_b [gate_point XQN1 1 0.56] [lindex [gate_point XQP1 -1] 0]
hook gh qb [gate_point XQN2 1 0.56]
hook gh cmp [strip_point XDN -1 1]
hook gh qb [gate_point XDN 1 0.875]

# strobe inverter
tie XSIP -1
tie XSIN -1
set strobe_top [gate_point XSIP -1 -0.56]
set strobe_bottom [gate_point XSIN 1 -0.56]
through gh strobe $strobe_top $strobe_bottom
hook gh strobe_b [strip_point XSIP 1 -1]
hook gh strobe_b [strip_point XSIN 1 1]

# columns
foreach {x left right} [list \
  $x_gp {ch0 gp ch1 gp} {ch0 gn ch1 gn} \
  $x_dp {ch1 dp ch2 dp ch5 dp} {ch1 dn ch2 dn ch5 dn} \
  $x_out {ch2 outp mid outp ch5 outp} {ch2 outn mid outn ch5 outn} \
  $x_set {mid setp_b gh setp_b} {mid setn_b gh setn_b} \
  $x_strobe_b {ch0 strobe_b ch5 strobe_b gh strobe_b} {ch0 strobe_b ch5 strobe_b gh strobe_b}] {
  column -$x $left $right
  column $x $right $left
}

# Stubs of a crossing group run on to its far slot, so that each crosses the mirror images of
# the tracks that its mirror stub crosses.
foreach {channel top_far bottom_far} {ch1 gn - ch2 - outp ch5 outn -} {
  foreach stub $stubs {
    lassign $stub name net x y ty layer
    if {$name ne $channel || $net eq "strobe_b"} continue
    set far [expr {$y > $ty ? $top_far : $bottom_far}]
    if {$far eq "-"} continue
    set far_y [track_y $channel $far]
    if {($far_y - $ty) * ($ty - $y) > 0} {
      if {$layer eq "metal2"} {wire $x $ty $far_y} else {wire1 $x $ty $far_y}
    }
  }
}

# tracks and shields
dict for {key span} $extent {
  lassign $key channel net
  lassign $span low high
  set y [track_y $channel $net]
  rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}
foreach y $shields {
  rect metal3 -$vss_x [expr {$y - 0.2}] $vss_x [expr {$y + 0.2}]
  foreach x [list -$vss_x $vss_x] {
    via1 $x $y
    via2 $x $y
  }
}

# supplies
# vdda comes down inside the vss rails, and nfet straps hop over it in m2.
set edge [expr {$x_cap + 8.72}]
rect metal1 -$edge [expr {$bus_vss - 0.3}] $edge [expr {$bus_vss + 0.3}]
rect metal1 -$vdda_x [expr {$bus_vdda - 0.15}] $vdda_x [expr {$bus_vdda + 0.15}]
foreach side {-1 1} {
  rect metal1 [expr {$side * ($vss_x - 0.3)}] $bus_vss [expr {$side * ($vss_x + 0.3)}] $bottom_y
  rect metal1 [expr {$side * ($vdda_x - 0.3)}] $bus_vdda [expr {$side * ($vdda_x + 0.3)}] [expr {$y_g - 0.5}]
}
foreach x {-0.6 0 0.6} {mcon $x $bus_vdda}

# latch quad rings
foreach side {-1 1} {
  foreach y [list $y_d $y_e $y_f] half [list 0.79 0.79 [field XRS1 half]] {
    set inner [expr {1.93 * $side}]
    set outer [expr {($x_side - $half) * $side}]
    mcon $inner $y
    mcon $outer $y
    rect metal1 $inner [expr {$y - 0.145}] $outer [expr {$y + 0.145}]
  }
}
foreach {name side} {XI1A -1 XI2A 1 XI2B -1 XI1B 1 XOP1 -1 XOP2 1 XBP2 -1 XDP 1} {
  strap $name $side [expr {$side * $vdda_x}]
}
foreach {name side} {XRS3 -1 XRS4 1 XBN2 -1 XDN 1} {
  set hop [expr {$side * ($vdda_x - 0.6)}]
  strap $name $side $hop
  set y [field $name cy]
  via1 $hop $y
  via1 [expr {$side * $vss_x}] $y
  rect metal2 $hop [expr {$y - 0.16}] [expr {$side * $vss_x}] [expr {$y + 0.16}]
}

# resistor rings, capacitor top plates
foreach side {-1 1} {
  set x [expr {$x_gp * $side}]
  mcon $x [expr {$y_res + 12.645}]
  rect metal1 [expr {$x - 0.115}] [expr {$y_res + 12.645}] [expr {$x + 0.115}] $bus_vss
  set x [expr {($x_cap - 5.5) * $side}]
  rect metal4 [expr {$x - 2.0}] [expr {$y_cap + 7.0}] [expr {$x + 2.0}] [expr {$bus_vss + 0.2}]
  via1 $x $bus_vss
  via2 $x $bus_vss
  square metal3 $x $bus_vss 0.3
  via3 $x $bus_vss
}

# ports and probed nets
label_on metal1 -$x_gp [expr {$y_res + 11.0}] inp
label_on metal1 $x_gp [expr {$y_res + 11.0}] inn
label_on metal1 0 $bus_vss vss
label_on metal1 0 $bus_vdda vdda
label_on metal2 [lindex $strobe_top 0] [expr {([lindex $strobe_top 1] + [lindex $strobe_bottom 1]) / 2}] strobe
label_on metal3 4.8 [track_y gh cmp] cmp
label_on metal2 -$x_set [track_y gh setp_b] setp_b
label_on metal2 $x_set [track_y gh setn_b] setn_b

select top cell
gds write build/gds/strongarm.gds
quit -noprompt
