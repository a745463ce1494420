# Datasheet plots from signoff runs

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here bench_plot_data.tcl]

proc gnuplot_string {text} {
  return "'[string map {' ''} $text]'"
}

proc draw {script variables} {
  global here
  set settings {}
  dict for {name value} $variables {
    lappend settings "$name=[gnuplot_string $value]"
  }
  exec gnuplot -e [join $settings {; }] [file join $here $script] 2>@ stderr
}

proc footnote {netlist run commit} {
  return [dict create netlist $netlist run "Run: $run" commit "Commit: $commit. Drawn by doc/plots/bench_plots.tcl."]
}

proc draw_mirror {out png run} {
  global root
  set corners {tt slow fast}
  set table {}
  foreach corner $corners {
    set rows [plot_data::mirror_currents [file join $out spec mirror $corner mirror_currents.txt]]
    if {$table eq ""} {
      set table $rows
      continue
    }
    if {[llength $rows] != [llength $table]} {
      error "mirror: $corner has [llength $rows] points, tt has [llength $table]"
    }
    set index 0
    foreach row $rows {
      if {[lindex $row 0] != [lindex $table $index 0]} {
        error "mirror: $corner sweeps other voltages than tt"
      }
      lset table $index [concat [lindex $table $index] [lrange $row 1 end]]
      incr index
    }
  }

  set data [file join $out mirror-current.dat]
  plot_data::write_rows $data $table
  set notes [footnote "From the [plot_data::netlist_words $out]." $run [plot_data::commit $root]]
  draw mirror-current.gp [dict merge [dict create data $data png $png] $notes]
}

proc draw_read {out png run} {
  global root
  set data [file join $out read-slow.dat]
  set rows [plot_data::read_waves [file join $out spec read slow read_waves.txt]]
  plot_data::write_rows $data $rows

  # the comparator panel stops at 0.8 V, so say how far com goes beyond it
  set peak {0 -Inf}
  foreach row $rows {
    if {[lindex $row 1] > [lindex $peak 1]} {
      set peak [lrange $row 0 1]
    }
  }
  set clipped ""
  if {[lindex $peak 1] > 0.8} {
    set clipped [format "com peaks at %.2f V at %.2f us, above this scale" {*}[lreverse $peak]]
  }
  set notes [footnote "From the [plot_data::netlist_words $out]." $run [plot_data::commit $root]]
  draw read-slow.gp [dict merge [dict create data $data png $png clipped $clipped] $notes]
}

proc draw_threshold {values png run options} {
  global root
  set commit [dict get $options -commit]
  if {$commit eq ""} {
    set commit [plot_data::commit $root]
  }
  set corners [dict get $options -corners]
  lassign [plot_data::sample_values $values threshold_trimmed $corners] points netlists

  # the run folder beside values.csv names each block's netlist; values.csv alone gives one word
  set out [file dirname [file dirname $values]]
  if {[file isdirectory [file join $out netlists]]} {
    set netlist "From the [plot_data::netlist_words $out]."
  } else {
    set netlist "Netlist as values.csv records it: [join $netlists { and }]."
  }

  # three series side by side about each sample number
  set work [file join $root build plots threshold]
  file mkdir $work
  set data [file join $work trimmed-threshold.dat]
  set rows {}
  set offset [expr {-0.2 * ([llength $corners] - 1) / 2.0}]
  foreach corner $corners {
    foreach pair [dict get $points $corner] {
      lassign $pair sample value
      lappend rows [list [expr {$sample + $offset}] $value]
    }
    lappend rows {} {}
    set offset [expr {$offset + 0.2}]
  }
  plot_data::write_rows $data $rows
  set last [tcl::mathfunc::max {*}[lmap pair [concat {*}[dict values $points]] {lindex $pair 0}]]
  set step [expr {$last > 10 ? 5 : 1}]
  set notes [footnote $netlist $run $commit]
  draw trimmed-threshold.gp [dict merge [dict create data $data png $png corners $corners step $step] $notes]
}

set usage "usage: bench_plots.tcl mirror|read OUT PNG RUN, or bench_plots.tcl threshold VALUES PNG RUN ?-commit HASH? ?-corners LIST?"
if {[llength $argv] < 4} {
  puts stderr $usage
  exit 2
}
lassign $argv plot source png run
switch -- $plot {
  mirror {
    draw_mirror $source $png $run
  }
  read {
    draw_read $source $png $run
  }
  threshold {
    set options {-commit "" -corners {tt slow fast}}
    foreach {name value} [lrange $argv 4 end] {
      if {![dict exists $options $name]} {
        puts stderr $usage
        exit 2
      }
      dict set options $name $value
    }
    draw_threshold $source $png $run $options
  }
  default {
    puts stderr $usage
    exit 2
  }
}
