# sccm_mirror: one common-centroid row of self-cascode units with a dummy at each end

drc off
units microns
set root [pwd]
load sccm_mirror
cellname delete (UNNAMED)

# drawing helpers, in um on the 5 nm grid
# Coordinates below centre the left dummy's cascode on 0,0. They are shifted on drawing so
# that the cell's lower-left corner is the origin.
set left -4.5
set bottom -15.1

proc um {value} {
  return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc point {x y} {
  return [list [um [expr {$x - $::left}]] [um [expr {$y - $::bottom}]]]
}

proc rect {layer x1 y1 x2 y2} {
  box {*}[point $x1 $y1] {*}[point $x2 $y2]
  paint $layer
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

# tap strip with its contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
  set contact [dict get {nsd nsc psd psc} $kind]
  rect $kind $x1 $y1 $x2 $y2
  rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
  rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# Every device keeps both gate contacts, which centres it in its bounding box. We place it
# by that box, and this still holds after a quarter turn.
proc device {name model w l nf x y {turn 0}} {
  box {*}[point $x $y] {*}[point $x $y]
  magic::gencell sky130::$model $name w $w l $l nf $nf guard 0
  select cell $name
  if {$turn} {
    rotate 90
  }
  lassign [box values] x1 y1 x2 y2
  move to {*}[point [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]]
  select clear
}

proc pin {name index layer x1 y1 x2 y2} {
  box {*}[point $x1 $y1] {*}[point $x2 $y2]
  label $name c $layer
  if {$index > 0} {
    port make $index
  }
}

# row geometry
# The cascode is drawn as four 20 um fingers. Its outer and centre contact columns are the
# source (mid) and the other two the drain. The offsets below follow the generator, which
# puts a 0.23 um column every 1.29 um and the gate contacts 0.205 um past the diffusion.
set pitch 6.2
set finger 1.29
set rail_y 12.5
set roles {dummy fuse ref fuse ref ref diode fuse ref fuse fuse ref dummy}
set last [expr {[llength $roles] - 1}]
set x_first $pitch
set x_last [expr {($last - 1) * $pitch}]

# mirror units
set index 0
foreach role $roles {
  set x [expr {$index * $pitch}]
  device rail_$index sky130_fd_pr__pfet_01v8_lvt 2.5 1.5 1 $x $rail_y
  device cascode_$index sky130_fd_pr__pfet_01v8_lvt 20 1 4 $x 0

  if {$role eq "dummy"} {
    # every terminal of a dummy to vdda
    rect metal1 [expr {$x - 2.695}] 9.6 [expr {$x + 2.695}] 11.045
    rect metal1 [expr {$x - 1.01}] 9.6 [expr {$x + 1.01}] 14.7
    incr index
    continue
  }

  # rail device source up to vdda, drain down to the mid strap
  via1 [expr {$x - 0.895}] 13.45
  via1 [expr {$x - 0.895}] 14.85
  rect metal2 [expr {$x - 1.055}] 13.29 [expr {$x - 0.735}] 15.01
  via1 [expr {$x + 0.895}] 11.55
  rect metal2 [expr {$x + 0.735}] 9.29 [expr {$x + 1.055}] 11.71

  # mid strap on the cascode sources
  foreach column {-2 0 2} {
    via1 [expr {$x + $column * $finger}] 9.45
  }
  rect metal2 [expr {$x - 2.74}] 9.29 [expr {$x + 2.74}] 9.61

  # drain strap and stub
  # Every stub runs past both output buses, so the two outputs carry the same metal.
  foreach column {-1 1} {
    via1 [expr {$x + $column * $finger}] -9.45
  }
  rect metal2 [expr {$x - 1.45}] -9.61 [expr {$x + 1.45}] -9.29
  rect metal2 [expr {$x - 0.2}] -13.55 [expr {$x + 0.2}] -9.29

  switch $role {
    fuse {via2 $x -12.3}
    ref {via2 $x -13.3}
    diode {
      foreach column {-1 1} {
        set column_x [expr {$x + $column * $finger}]
        rect metal1 [expr {$column_x - 0.115}] 9.9 [expr {$column_x + 0.115}] 10.3
      }
    }
  }
  incr index
}

# shared gate bar over the cascode and rail gate contacts, out to the power-down side
set gate_exit [expr {$x_last + 2.9}]
rect metal1 [expr {$x_first - 2.415}] 10.205 [expr {$gate_exit + 0.16}] 11.045
via1 $gate_exit 10.6
rect metal2 [expr {$gate_exit - 0.16}] 10.45 82.16 10.75

# output buses between vss shields
# The pair lies over a vss metal1 plate with a metal3 vss line on each side, joined past
# the bus ends, so both buses see the same neighbours and not the array on one side and
# the rail on the other.
set bus_end [expr {$x_last + 0.4}]
set shield_end [expr {$bus_end + 0.8}]
rect metal3 -4.5 -12.55 $bus_end -12.05
rect metal3 -4.5 -13.55 $bus_end -13.05
rect metal3 -4.5 -11.65 $shield_end -11.25
rect metal3 -4.5 -14.35 $shield_end -13.95
rect metal3 [expr {$shield_end - 0.4}] -14.35 $shield_end -11.25
rect metal1 -4.5 -14.1 [expr {$shield_end + 0.5}] -11.6
for {set unit 0} {$unit < $last - 1} {incr unit} {
  set x [expr {($unit + 0.5) * $pitch}]
  via1 $x -14.15
  via2 $x -14.15
}
via1 [expr {$shield_end - 0.2}] -12.8
via2 [expr {$shield_end - 0.2}] -12.8

# n-well with its tap ring, the top side under the vdda rail
set ring_right [expr {$last * $pitch + 3.55}]
rect nwell -4.1 -11.6 [expr {$ring_right + 0.75}] 15.6
rect nwell [expr {$ring_right + 0.75}] 12.3 84.4 15.6
tap nsd -3.85 14.85 84.2 15.35
tap nsd -3.85 -11.35 [expr {$ring_right + 0.5}] -10.85
tap nsd -3.85 -11.35 -3.35 15.35
tap nsd $ring_right -11.35 [expr {$ring_right + 0.5}] 15.35
rect metal1 -4.5 14.6 84.4 15.6

# substrate taps under the vss rail and beside the n-channel devices
tap psd -4.2 -14.85 89.1 -14.35
tap psd 88.6 -14.85 89.1 10.0
rect metal1 -4.5 -15.1 90.0 -14.1

# power-down devices
# They are turned a quarter so that their source and drain strips can be drawn out past the
# gate contacts.
device pullup sky130_fd_pr__pfet_01v8 1 0.5 1 80.0 13.6 1
device inverter_p sky130_fd_pr__pfet_01v8 1 0.5 1 83.0 13.6 1
device iref_switch sky130_fd_pr__nfet_01v8 4 0.5 1 82.0 9.0 1
device inverter_n sky130_fd_pr__nfet_01v8 0.5 0.5 1 86.5 9.0 1

# pull-up and inverter sources to the rail
rect metal1 79.5 14.0 80.5 14.7
rect metal1 82.5 14.0 83.5 14.7

# gate: pull-up and switch drains
rect metal1 79.55 10.44 79.95 13.2
via1 79.75 10.6
rect metal1 81.7 9.4 82.3 10.9
via1 82.0 10.6

# apd_b: inverter drains, pull-up and switch gates
rect metal1 80.705 12.5 80.935 13.6
rect metal1 80.705 12.5 83.2 12.75
rect metal1 82.8 10.0 83.2 13.2
rect metal1 82.8 10.0 86.75 10.3
rect metal1 86.25 9.4 86.75 10.3
rect metal1 84.16 9.0 84.39 10.3

# apd: inverter gates, out on metal2
rect metal1 83.705 13.4 87.14 13.7
rect metal1 86.91 9.0 87.14 13.7
via1 87.025 11.5
rect metal2 86.865 11.34 90.0 11.66

# iref: switch source, out on metal2
rect metal1 81.7 7.3 82.3 8.6
via1 82.0 7.6
rect metal2 81.84 7.44 90.0 7.76

# inverter source to the substrate taps
rect metal1 86.3 7.9 86.7 8.6
rect metal1 86.3 7.9 88.7 8.2

# ports in schematic order, and the inner nets that benches may probe
pin vdda 1 metal1 -4.5 14.6 -3.5 15.6
pin vss 2 metal1 -4.5 -15.1 -3.5 -14.1
pin iref 3 metal2 89.5 7.44 90.0 7.76
pin apd 4 metal2 89.5 11.34 90.0 11.66
pin out_fuse 5 metal3 -4.5 -12.55 -4.0 -12.05
pin out_ref 6 metal3 -4.5 -13.55 -4.0 -13.05
pin gate 0 metal1 [expr {$x_first - 2.0}] 10.4 [expr {$x_first - 1.5}] 10.9
pin apd_b 0 metal1 84.5 10.0 85.0 10.3

select top cell
cd $root/build/mag/sccm_mirror
writeall force
gds write $root/build/gds/sccm_mirror.gds
quit -noprompt
