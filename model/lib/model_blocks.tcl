# Block runs of the model bench, also made by the model record

# The sequencer captures cmp at the edge that ends the strobe cycle, just before strobe falls.
set capture_ns 102n

# Block run settings
set fuse_volts {0.0 0.1 0.2 0.3 0.4 0.5 0.6}
set reference_volts {0.0 0.1 0.2 0.3 0.4 0.5 0.6}
set tap_points {{low 7} {normal 0} {normal 7} {normal 15} {high 7}}
set string_amps 50e-6
# comparator inputs near each tap's voltage at the threshold
set comparator_levels [dict create low 0.075 normal 0.15 high 0.3]
set offset_span 0.04
set offset_resolution_pct 0.01
set overdrive 2e-3
# Wake: the reference current within 1% of its settled value. Settle: com within 0.3%, the settling
# share of the architecture's threshold budget.
set wake_band 0.01
set settle_band 0.003
set transient_ns 2000

# ngspice sessions
proc spice {session text} {
  return [spice_session::command $session $text]
}

proc scalars {session text names} {
  return [spice_session::values [spice $session $text] $names]
}

proc scalar {session expression} {
  spice $session "let model_value = $expression"
  return [dict get [scalars $session "print model_value" model_value] model_value]
}

# One block deck in its own session, listed in ::sessions so that the caller closes it
proc open_block_deck {folder name title body saves} {
  global header netlist
  set deck [file join $folder $name.sp]
  model_decks::write $deck $title $header $netlist $body
  set session [spice_session::open_deck $deck [file join $folder $name.log]]
  lappend ::sessions $session
  if {$saves ne ""} {
    spice $session "save $saves"
  }
  return $session
}

# The three block decks of the model's parameters, as a dict of blocks, transient and comparator
proc open_model_block_decks {folder title} {
  return [dict create \
    blocks [open_block_deck $folder model_blocks "$title blocks" \
      [model_decks::blocks] "i(vfuse) v(com) i(vref) v(sense)"] \
    transient [open_block_deck $folder model_transient "$title wake and settle" \
      [model_decks::transient] "i(vwake_ref) v(com)"] \
    comparator [open_block_deck $folder model_comparator "$title comparator" \
      [model_decks::comparator] ""]]
}

# Supplies, temperature and the sources that follow the supply
proc block_conditions {session volts celsius} {
  foreach source {vdda vccd vbias} {
    spice $session "alter $source dc = $volts"
  }
  spice $session "option temp = $celsius"
}

proc transient_conditions {session volts celsius} {
  foreach source {vdda vccd vbias} {
    spice $session "alter $source dc = $volts"
  }
  spice $session "alter @vwake_apd\[pwl\] = \[ 0 $volts 20n $volts 21n 0 \]"
  spice $session "alter @vsel0\[pwl\] = \[ 0 0 20n 0 21n $volts \]"
  spice $session "alter @vsel1\[pwl\] = \[ 0 $volts 20n $volts 21n 0 \]"
  spice $session "option temp = $celsius"
}

proc comparator_conditions {session volts celsius} {
  foreach source {vdda vccd} {
    spice $session "alter $source dc = $volts"
  }
  spice $session "alter @vstrobe\[pulse\] = \[ 0 $volts 2n 0.5n 0.5n 100n 200n \]"
  spice $session "option temp = $celsius"
}

# mirror outputs and mux channel
proc mirror_and_mux {session} {
  global fuse_volts reference_volts
  set pins {}
  set coms {}
  set fuse_amps {}
  foreach volts $fuse_volts {
    spice $session "alter vfuse dc = $volts"
    spice $session "op"
    set found [scalars $session "print i(vfuse) v(com)" {i(vfuse) v(com)}]
    lappend pins $volts
    lappend coms [dict get $found v(com)]
    lappend fuse_amps [dict get $found i(vfuse)]
  }
  spice $session "alter vfuse dc = 0.3"

  set reference_amps {}
  foreach volts $reference_volts {
    spice $session "alter vref dc = $volts"
    spice $session "op"
    lappend reference_amps [dict get [scalars $session "print i(vref)" i(vref)] i(vref)]
  }
  spice $session "alter vref dc = 0.3"

  set fuse [model_parameters::mirror_output $coms $fuse_amps]
  set reference [model_parameters::mirror_output $reference_volts $reference_amps]
  set parameters [model_parameters::mux_resistance $pins $coms $fuse_amps]
  dict set parameters fuse_current_ua [dict get $fuse current_ua]
  dict set parameters fuse_conductance_us [dict get $fuse conductance_us]
  dict set parameters reference_current_ua [dict get $reference current_ua]
  dict set parameters reference_conductance_us [dict get $reference conductance_us]
  return $parameters
}

# reference leg taps, each as {margin code ohms}
proc tap_resistances {session supply} {
  global tap_points string_amps
  set taps {}
  foreach point $tap_points {
    lassign $point margin code
    set margin_index [dict get {low 0 normal 1 high 2} $margin]
    foreach index {0 1 2} {
      spice $session "alter vmargin_sel$index dc = [expr {$index == $margin_index ? $supply : 0}]"
    }
    for {set index 0} {$index < 16} {incr index} {
      spice $session "alter vtrim_sel$index dc = [expr {$index == $code ? $supply : 0}]"
    }
    spice $session "op"
    set volts [dict get [scalars $session "print v(sense)" v(sense)] v(sense)]
    lappend taps [list $margin $code [expr {$volts / $string_amps}]]
  }
  return $taps
}

proc string_taps {session supply} {
  return [model_parameters::string_fit [tap_resistances $session $supply]]
}

# Time from an edge at 20.5 ns until a waveform last enters the band about its final value. It
# must cross the band's lower edge, since it starts below it, and it may overshoot the upper one.
proc band_entry {session vector band} {
  set last [expr {int([scalar $session "length(time)"]) - 1}]
  set final [scalar $session "${vector}\[$last\]"]
  if {!($final > 0)} {
    error "$vector is $final at the end of the transient"
  }
  set lower [expr {$final * (1 - $band)}]
  set upper [expr {$final * (1 + $band)}]
  if {[scalar $session "${vector}\[0\]"] >= $lower} {
    error "$vector starts inside its band"
  }
  set entry [dict get [scalars $session "meas tran band_time when $vector=$lower cross=last" band_time] band_time]
  if {[scalar $session "vecmax($vector)"] > $upper} {
    set overshoot [dict get [scalars $session "meas tran band_time when $vector=$upper cross=last" band_time] band_time]
    set entry [expr {max($entry, $overshoot)}]
  }
  return [expr {($entry - 20.5e-9) * 1e9}]
}

proc wake_and_settle {session} {
  global wake_band settle_band transient_ns
  spice $session "tran 0.5n ${transient_ns}n"
  set wake_ns [band_entry $session i(vwake_ref) $wake_band]
  set settle_ns [band_entry $session v(com) $settle_band]
  spice $session "destroy all"
  return [dict create wake_ns $wake_ns settle_ns $settle_ns]
}

# comparator
proc comparator_read {session supply level} {
  global capture_ns
  spice $session "alter vinp dc = $level"
  set nodes [dict create setp_b v(xcomparator.setp_b) setn_b v(xcomparator.setn_b) cmp v(cmp)]
  return [strobe_decision::read $session $nodes $supply 0.1n $capture_ns]
}

proc comparator_offset {session supply level} {
  global offset_span offset_resolution_pct
  spice $session "alter vinn dc = $level"
  set threshold [trim_search::threshold [list comparator_read $session $supply] \
    [expr {$level - $offset_span}] [expr {$level + $offset_span}] $offset_resolution_pct]
  return [expr {($threshold - $level) * 1e3}]
}

# Strobe rise to the set output that falls, with the given overdrive past the offset
proc decision_time {session supply level offset_mv} {
  global overdrive capture_ns
  set half [expr {$supply / 2}]
  set times {}
  foreach sign {1 -1} setting {setn_b setp_b} {
    spice $session "alter vinn dc = $level"
    spice $session "alter vinp dc = [expr {$level + $offset_mv * 1e-3 + $sign * $overdrive}]"
    spice $session "tran 0.05n $capture_ns"
    set rise [scalars $session "meas tran strobe_rise when v(strobe)=$half rise=1" strobe_rise]
    set fall [scalars $session "meas tran set_fall when v(xcomparator.$setting)=$half fall=1" set_fall]
    lappend times [expr {([dict get $fall set_fall] - [dict get $rise strobe_rise]) * 1e9}]
    spice $session "destroy all"
  }
  return [model_parameters::worst $times]
}

proc block_parameters {blocks transient comparator volts celsius} {
  global comparator_levels
  block_conditions $blocks $volts $celsius
  transient_conditions $transient $volts $celsius
  comparator_conditions $comparator $volts $celsius
  set parameters [dict create supply_v $volts]
  set parameters [dict merge $parameters [mirror_and_mux $blocks] [string_taps $blocks $volts] \
    [wake_and_settle $transient]]
  dict for {margin level} $comparator_levels {
    dict set parameters offset_${margin}_mv [comparator_offset $comparator $volts $level]
  }
  dict set parameters decision_ns [decision_time $comparator $volts [dict get $comparator_levels normal] \
    [dict get $parameters offset_normal_mv]]
  return $parameters
}

# The model's parameter files at the trim point and at the corner, model_trim.txt and
# model_corner.txt in folder. Where the corner is the trim point, one set of runs serves both.
proc model_parameter_files {folder blocks transient comparator corner volts celsius source} {
  global trim_vdd trim_temp
  set trim [block_parameters $blocks $transient $comparator $trim_vdd $trim_temp]
  if {$volts == $trim_vdd && $celsius == $trim_temp} {
    set at_corner $trim
  } else {
    set at_corner [block_parameters $blocks $transient $comparator $volts $celsius]
  }
  model_parameters::write_file [file join $folder model_trim.txt] $trim \
    "core model parameters, block runs of $source at $corner process, $trim_vdd V and $trim_temp C"
  model_parameters::write_file [file join $folder model_corner.txt] $at_corner \
    "core model parameters, block runs of $source at $corner, $volts V and $celsius C"
  return $at_corner
}
