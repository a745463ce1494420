# Bench output for the datasheet plots

namespace eval plot_data {}

proc plot_data::read_lines {path} {
  if {![file isfile $path]} {
    error "$path: no such file"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return [split [string trimright $text] "\n"]
}

proc plot_data::number {text where} {
  if {![string is double -strict $text]} {
    error "$where: '$text' is not a number"
  }
  return [expr {double($text)}]
}

# wrdata with wr_vecnames: a header of vector names, then one row a point
proc plot_data::read_columns {path names} {
  set lines [read_lines $path]
  if {[llength $lines] == 0} {
    error "$path: empty"
  }
  set header [regexp -all -inline {\S+} [lindex $lines 0]]
  if {$header ne $names} {
    error "$path: columns are '$header', want '$names'"
  }

  set width [llength $names]
  set columns [lrepeat $width {}]
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      error "$path line $number: [llength $fields] fields, want $width"
    }
    for {set index 0} {$index < $width} {incr index} {
      lset columns $index end+1 [number [lindex $fields $index] "$path line $number"]
    }
  }
  if {[llength [lindex $columns 0]] < 2} {
    error "$path: fewer than two points"
  }
  return $columns
}

proc plot_data::expect_rising {values where} {
  set previous -Inf
  foreach value $values {
    if {$value <= $previous} {
      error "$where: $value does not follow $previous upwards"
    }
    set previous $value
  }
}

# Both sweeps of the mirror bench, as rows of voltage, fuse leg current and reference leg current
# in uA. The held sources take the mirror's current in at their positive pin, so both currents are
# positive, and a negative one means the bench or the file is wrong.
proc plot_data::mirror_currents {path} {
  lassign [read_columns $path {v-sweep dc1.i(vfuse) v-sweep dc2.i(vref)}] fuse_sweep fuse ref_sweep ref
  expect_rising $fuse_sweep "$path fuse sweep"
  if {$fuse_sweep ne $ref_sweep} {
    error "$path: the fuse and reference sweeps differ"
  }
  if {abs([lindex $fuse_sweep 0]) > 1e-9 || abs([lindex $fuse_sweep end] - 0.6) > 1e-9} {
    error "$path: the sweep runs from [lindex $fuse_sweep 0] to [lindex $fuse_sweep end] V, want 0 to 0.6 V"
  }

  set rows {}
  foreach voltage $fuse_sweep fuse_current $fuse ref_current $ref {
    if {$fuse_current <= 0 || $ref_current <= 0} {
      error "$path: a current is not positive at $voltage V ($fuse_current, $ref_current A)"
    }
    lappend rows [list $voltage [expr {$fuse_current * 1e6}] [expr {$ref_current * 1e6}]]
  }
  return $rows
}

# The read bench's waves, as rows of time in us and com, sense, strobe, cmp, apd and done in V
proc plot_data::read_waves {path} {
  set names {time v(xcore.com) v(xcore.sense) v(strobe) v(cmp) v(apd) v(done_out)}
  set columns [read_columns $path $names]
  expect_rising [lindex $columns 0] "$path time"

  # the supplies stay below 2 V, so anything well outside the rails is a unit or column slip
  foreach name [lrange $names 1 end] values [lrange $columns 1 end] {
    foreach value $values {
      if {$value < -0.3 || $value > 2.3} {
        error "$path: $name reaches $value V, outside the rails"
      }
    }
  }

  set rows {}
  set count [llength [lindex $columns 0]]
  for {set point 0} {$point < $count} {incr point} {
    set row [list [expr {[lindex $columns 0 $point] * 1e6}]]
    foreach values [lrange $columns 1 end] {
      lappend row [lindex $values $point]
    }
    lappend rows $row
  }
  return $rows
}

# One row of a signoff values.csv, per corner, as sample and value pairs in sample order, and the
# netlist words that the file gives those rows
proc plot_data::sample_values {path row corners} {
  set lines [read_lines $path]
  set header [lindex $lines 0]
  if {$header ne "row,where,value,unit,netlist"} {
    error "$path: header is '$header', want 'row,where,value,unit,netlist'"
  }

  set found [dict create]
  set netlists {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ,]
    if {[llength $fields] != 5} {
      error "$path line $number: [llength $fields] fields, want 5"
    }
    lassign $fields name where value unit netlist
    if {$name ne $row} {
      continue
    }
    if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
      error "$path line $number: '$where' is not a corner and a sample"
    }
    if {$corner ni $corners} {
      continue
    }
    if {$unit ne "%"} {
      error "$path line $number: unit '$unit', want '%'"
    }
    set value [number $value "$path line $number"]
    if {[dict exists $found $corner $sample]} {
      error "$path line $number: $corner sample $sample appears twice"
    }
    dict set found $corner $sample $value
    if {$netlist ni $netlists} {
      lappend netlists $netlist
    }
  }

  set points [dict create]
  foreach corner $corners {
    if {![dict exists $found $corner]} {
      error "$path: no $row row at $corner"
    }
    set pairs {}
    foreach sample [lsort -integer [dict keys [dict get $found $corner]]] {
      lappend pairs [list $sample [dict get $found $corner $sample]]
    }
    dict set points $corner $pairs
  }
  return [list $points $netlists]
}

# Which of the project's cells a signoff out folder simulated as extracted layout, which as schematic
proc plot_data::netlist_words {folder} {
  set directory [file join $folder netlists]
  if {![file isdirectory $directory]} {
    error "$directory: no such folder, so the netlists of the run are unknown"
  }
  set extracted {}
  set schematic {}
  foreach path [lsort [glob -nocomplain -directory $directory *.spice]] {
    set name [file tail $path]
    if {[string match sky130_* $name]} {
      continue
    }
    if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
      lappend schematic $cell
    } else {
      lappend extracted [file rootname $name]
    }
  }
  if {[llength $extracted] == 0 && [llength $schematic] == 0} {
    error "$directory: no netlist of a project cell"
  }
  if {[llength $extracted] == 0} {
    return "schematic throughout"
  }
  if {[llength $schematic] == 0} {
    return "extracted layout throughout"
  }
  return "extracted layout of [join_words $extracted], schematic of [join_words $schematic]"
}

proc plot_data::join_words {words} {
  if {[llength $words] < 2} {
    return [join $words]
  }
  return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# The short commit, marked when tracked files differ from it
proc plot_data::commit {root} {
  set hash [exec git -C $root rev-parse --short HEAD]
  if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append hash " with uncommitted changes"
  }
  return $hash
}

proc plot_data::write_rows {path rows} {
  set channel [open $path w]
  foreach row $rows {
    puts $channel [join $row " "]
  }
  close $channel
}
