# Statistics, mismatch draws and output files of the model record

namespace eval model_record {}

proc model_record::numbers {values what} {
  foreach value $values {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
      error "$what: '$value' is not a number"
    }
  }
}

# Least, greatest, mean and sample standard deviation
proc model_record::statistics {values} {
  set count [llength $values]
  if {$count < 2} {
    error "statistics need two or more values, got $count"
  }
  numbers $values "statistics"
  set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
  set squares 0.0
  foreach value $values {
    set squares [expr {$squares + ($value - $mean) ** 2}]
  }
  return [dict create count $count least [tcl::mathfunc::min {*}$values] \
    greatest [tcl::mathfunc::max {*}$values] mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# Values whose magnitude exceeds the limit
proc model_record::outside {values limit} {
  numbers [concat $values [list $limit]] "outside count"
  if {!($limit > 0)} {
    error "outside count needs a positive limit, got $limit"
  }
  set count 0
  foreach value $values {
    if {abs($value) > $limit} {
      incr count
    }
  }
  return $count
}

# Spread of one mismatch term over the samples, at the trim conditions and at the corner: each
# sigma, and their correlation. A term that does not vary has no correlation, and 0 is returned.
proc model_record::spread {trim_values corner_values} {
  if {[llength $trim_values] != [llength $corner_values]} {
    error "spread needs a trim and a corner value for each sample"
  }
  set trim [statistics $trim_values]
  set corner [statistics $corner_values]
  set trim_sigma [dict get $trim sigma]
  set corner_sigma [dict get $corner sigma]
  set correlation 0.0
  if {$trim_sigma > 0 && $corner_sigma > 0} {
    set sum 0.0
    foreach a $trim_values b $corner_values {
      set sum [expr {$sum + ($a - [dict get $trim mean]) * ($b - [dict get $corner mean])}]
    }
    # rounding can carry an exact correlation a little past 1
    set correlation [expr {$sum / ([llength $trim_values] - 1) / $trim_sigma / $corner_sigma}]
    set correlation [expr {max(-1.0, min(1.0, $correlation))}]
  }
  return [dict create trim_sigma $trim_sigma corner_sigma $corner_sigma correlation $correlation \
    trim_mean [dict get $trim mean] corner_mean [dict get $corner mean]]
}

# Gaussian draws from Tcl's own generator, which gives the same sequence for a seed everywhere
proc model_record::seed {value} {
  if {![string is integer -strict $value] || $value < 1} {
    error "seed '$value' is not a positive integer"
  }
  expr {srand($value)}
}

# Box-Muller, one value a pair of uniforms; rand() is never 0, so the logarithm is finite
proc model_record::gaussian {} {
  set radius [expr {sqrt(-2.0 * log(rand()))}]
  return [expr {$radius * cos(2.0 * acos(-1.0) * rand())}]
}

# One mismatch term at the trim conditions and at the corner, from two standard normal draws, with
# the term's sigma at each and their correlation
proc model_record::correlate {first second trim_sigma corner_sigma correlation} {
  numbers [list $first $second $trim_sigma $corner_sigma $correlation] "correlated draw"
  if {$trim_sigma < 0 || $corner_sigma < 0 || abs($correlation) > 1} {
    error "correlated draw needs sigmas of at least 0 and a correlation within -1 to 1"
  }
  set corner [expr {$correlation * $first + sqrt(1.0 - $correlation ** 2) * $second}]
  return [list [expr {$trim_sigma * $first}] [expr {$corner_sigma * $corner}]]
}

# Model parameters of one drawn part at one condition, from the nominal parameters and the drawn
# deviations of the mirror ratio, the three offsets and the two tap ratios (each tap over the normal
# tap at code 7). The model has a single uniform string, so a tap ratio deviation goes into that
# tap's offset as its voltage at code 7. At other codes this is off by the deviation times the
# relative change in tap voltage, a few hundredths of a percent at one sigma for the mapped codes
# that the trims reach.
proc model_record::part_parameters {nominal deviations} {
  set names {mirror_ratio offset_low_mv offset_normal_mv offset_high_mv low_tap_ratio high_tap_ratio}
  foreach name $names {
    if {![dict exists $deviations $name]} {
      error "part deviation $name is missing"
    }
  }
  numbers [dict values $deviations] "part deviations"
  set part $nominal
  set reference [dict get $nominal reference_current_ua]
  set ratio [expr {[dict get $nominal fuse_current_ua] / $reference}]
  dict set part fuse_current_ua [expr {$reference * ($ratio + [dict get $deviations mirror_ratio])}]

  set gate [dict get $nominal gate_ohm]
  set unit [dict get $nominal unit_ohm]
  set normal_ohm [expr {$gate + $unit * (15 + 7)}]
  foreach margin {low normal high} units {4 15 37} {
    set tap_ohm [expr {$gate + $unit * ($units + 7)}]
    set offset [expr {[dict get $nominal offset_${margin}_mv] + [dict get $deviations offset_${margin}_mv]}]
    if {$margin ne "normal"} {
      set shift [expr {[dict get $deviations ${margin}_tap_ratio] * $normal_ohm / $tap_ohm}]
      set offset [expr {$offset + $shift * $reference * $tap_ohm * 1e-3}]
    }
    dict set part offset_${margin}_mv $offset
  }
  return $part
}

# "name value" lines with # comments, holding exactly the names asked for
proc model_record::read_values {path names} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set values [dict create]
  set number 0
  foreach line [split $text \n] {
    incr number
    set line [string trim [regsub {#.*$} $line {}]]
    if {$line eq ""} continue
    if {[llength $line] != 2} {
      error "$path:$number: can't read '$line'"
    }
    lassign $line name value
    if {$name ni $names} {
      error "$path:$number: unknown name $name"
    }
    if {[dict exists $values $name]} {
      error "$path:$number: $name given twice"
    }
    numbers [list $value] "$path:$number: $name"
    dict set values $name $value
  }
  foreach name $names {
    if {![dict exists $values $name]} {
      error "$path: $name is missing"
    }
  }
  return $values
}

proc model_record::write_values {path comment values} {
  set lines [list "# $comment"]
  dict for {name value} $values {
    numbers [list $value] "value $name"
    lappend lines [format "%-20s %.8g" $name $value]
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}

# Text table with columns padded to their widest cell, numbers right-aligned
proc model_record::table {header rows} {
  set width [llength $header]
  if {$width == 0} {
    error "table needs a header"
  }
  set widths [lmap cell $header {string length $cell}]
  foreach row $rows {
    if {[llength $row] != $width} {
      error "table row '$row' has [llength $row] cells, the header $width"
    }
    set widths [lmap cell $row size $widths {expr {max($size, [string length $cell])}}]
  }
  set lines {}
  foreach row [concat [list $header] $rows] {
    set cells {}
    foreach cell $row size $widths {
      if {[string is double -strict $cell]} {
        lappend cells [format "%*s" $size $cell]
      } else {
        lappend cells [format "%-*s" $size $cell]
      }
    }
    lappend lines [string trimright [join $cells "  "]]
  }
  return [join $lines \n]
}

proc model_record::write_csv {path header rows} {
  set lines [list [join $header ,]]
  foreach row $rows {
    if {[llength $row] != [llength $header]} {
      error "csv row '$row' has [llength $row] cells, the header [llength $header]"
    }
    foreach cell $row {
      if {[string match {*[,\"]*} $cell]} {
        error "csv cell '$cell' holds a comma or a quote"
      }
    }
    lappend lines [join $row ,]
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}
