# Core model parameters from block runs

namespace eval model_parameters {
  # the order of the parameter file
  variable names {
    supply_v
    fuse_current_ua fuse_conductance_us
    reference_current_ua reference_conductance_us
    mux_ohm mux_ohm_per_volt gate_ohm unit_ohm
    offset_low_mv offset_normal_mv offset_high_mv
    decision_ns wake_ns settle_ns
  }

  # units from the trim0 tap to each sense tap at code 0
  variable tap_units [dict create low 4 normal 15 high 37]
}

proc model_parameters::numbers {values what} {
  foreach value $values {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
      error "$what: '$value' is not a number"
    }
  }
}

# Least-squares line through the points, as {slope intercept}
proc model_parameters::line_fit {xs ys} {
  numbers $xs "line fit"
  numbers $ys "line fit"
  set count [llength $xs]
  if {$count != [llength $ys] || $count < 2} {
    error "line fit needs two or more points with an x and a y each"
  }
  set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
  set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
  set sxx 0.0
  set sxy 0.0
  foreach x $xs y $ys {
    set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
    set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
  }
  if {$sxx == 0} {
    error "line fit needs points at two or more x values"
  }
  set slope [expr {$sxy / $sxx}]
  return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

# Linear interpolation at x between the two nearest points of a rising x list
proc model_parameters::interpolate {xs ys x} {
  numbers $xs "interpolation"
  numbers $ys "interpolation"
  if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
    error "interpolation needs two or more points with an x and a y each"
  }
  for {set index 1} {$index < [llength $xs]} {incr index} {
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    if {$x1 <= $x0} {
      error "interpolation needs rising x values"
    }
    if {$x >= $x0 && $x <= $x1} {
      set y0 [lindex $ys [expr {$index - 1}]]
      set y1 [lindex $ys $index]
      return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
  }
  error "interpolation at $x is outside [lindex $xs 0] to [lindex $xs end]"
}

# One mirror output from its current (A) against its node voltage (V): the current at 0.3 V and
# the output conductance, which is positive when the current falls as the node rises
proc model_parameters::mirror_output {volts amps} {
  foreach amp $amps {
    if {!([string is double -strict $amp] && $amp > 0)} {
      error "mirror output current '$amp' is not a positive number"
    }
  }
  lassign [line_fit $volts $amps] slope
  return [dict create current_ua [expr {[interpolate $volts $amps 0.3] * 1e6}] \
    conductance_us [expr {-$slope * 1e6}]]
}

# Mux channel on-resistance against its fuse pin voltage, from the pin and com voltages and the
# channel current at each point, as the resistance at 0 V and its slope
proc model_parameters::mux_resistance {pin_volts com_volts amps} {
  if {[llength $pin_volts] != [llength $com_volts] || [llength $pin_volts] != [llength $amps]} {
    error "mux resistance needs a pin voltage, a com voltage and a current at each point"
  }
  numbers [concat $pin_volts $com_volts $amps] "mux resistance"
  set ohms {}
  foreach pin $pin_volts com $com_volts amp $amps {
    if {!($amp > 0 && $com > $pin)} {
      error "mux channel at $pin V pin: com $com V and $amp A do not flow into the pin"
    }
    lappend ohms [expr {($com - $pin) / $amp}]
  }
  lassign [line_fit $pin_volts $ohms] slope intercept
  return [dict create mux_ohm $intercept mux_ohm_per_volt $slope]
}

# Unit and selected gate resistance from tap resistances, each given as {margin code ohms}
proc model_parameters::string_fit {taps} {
  variable tap_units
  set units {}
  set ohms {}
  foreach tap $taps {
    if {[llength $tap] != 3} {
      error "tap '$tap' is not a margin, a code and a resistance"
    }
    lassign $tap margin code value
    if {![dict exists $tap_units $margin]} {
      error "no tap named $margin"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
      error "tap $margin: code $code is not one of 0 to 15"
    }
    lappend units [expr {[dict get $tap_units $margin] + $code}]
    lappend ohms $value
  }
  lassign [line_fit $units $ohms] slope intercept
  if {!($slope > 0)} {
    error "tap resistances do not rise with the tap"
  }
  return [dict create unit_ohm $slope gate_ohm $intercept]
}

proc model_parameters::worst {values} {
  if {![llength $values]} {
    error "no values to take the worst of"
  }
  numbers $values "worst"
  return [tcl::mathfunc::max {*}$values]
}

# Writes one parameter file from a dict holding every name, and nothing else
proc model_parameters::write_file {path parameters comment} {
  variable names
  foreach name [dict keys $parameters] {
    if {$name ni $names} {
      error "unknown model parameter $name"
    }
  }
  set lines [list "# $comment"]
  foreach name $names {
    if {![dict exists $parameters $name]} {
      error "model parameter $name is missing"
    }
    set value [dict get $parameters $name]
    numbers [list $value] "model parameter $name"
    lappend lines [format "%-26s %.6g" $name $value]
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}
