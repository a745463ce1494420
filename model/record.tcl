#!/usr/bin/env tclsh
# Model record: the core model's thresholds against trim code, and trimmed spreads from mismatch

set root [pwd]
source [file join $root benches lib environment.tcl]
source [file join $root benches lib trim_search.tcl]
source [file join $root benches lib trim_map.tcl]
source [file join $root benches lib spice_session.tcl]
source [file join $root benches lib strobe_decision.tcl]
source [file join $root benches lib model_parameters.tcl]
source [file join $root benches lib model_decks.tcl]
source [file join $root benches lib model_session.tcl]
source [file join $root model lib model_blocks.tcl]
source [file join $root model lib model_record.tcl]

# Trim conditions and search settings, as in the model bench
set calibration_ohm 2932.0
set resolution_pct 0.02
set trim_vdd 1.8
set trim_temp 27
set targets [dict create low 1500.0 normal 3000.0 high 6000.0]
# The code sweep reaches taps far from their target, so its bracket is wider than the trim bench's.
set sweep_bracket {0.25 2.5}
set sample_bracket {0.6 1.6}

# Mismatch runs and model samples
set mismatch_samples 40
set model_samples 1000
set draw_seed 1
set terms {mirror_ratio offset_low_mv offset_normal_mv offset_high_mv low_tap_ratio high_tap_ratio}
set cells {sccm_mirror fuse_mux ref_leg strongarm}

# Block runs under signoff

# Mismatch terms at one condition: mirror ratio, offsets, and the low and high taps over the normal one
proc block_terms {blocks comparator volts celsius} {
  global comparator_levels
  block_conditions $blocks $volts $celsius
  comparator_conditions $comparator $volts $celsius
  set mirror [mirror_and_mux $blocks]
  set values [dict create mirror_ratio \
    [expr {[dict get $mirror fuse_current_ua] / [dict get $mirror reference_current_ua]}]]
  dict for {margin level} $comparator_levels {
    dict set values offset_${margin}_mv [comparator_offset $comparator $volts $level]
  }
  foreach tap [tap_resistances $blocks $volts] {
    lassign $tap margin code ohms
    if {$code == 7} {
      dict set values $margin $ohms
    }
  }
  foreach margin {low high} {
    dict set values ${margin}_tap_ratio [expr {[dict get $values $margin] / [dict get $values normal]}]
  }
  return [dict remove $values low normal high]
}

# Nominal runs write the model's parameter files as the model bench does, and mismatch runs write
# the mismatch terms. At tt the trim conditions are the corner's, and one set of runs serves both.
proc block_runs {mode} {
  global header netlist trim_vdd trim_temp
  set header [environment SIGNOFF_HEADER]
  set netlist [environment SIGNOFF_NETLIST]
  set folder [environment SIGNOFF_DIR]
  set corner [environment SIGNOFF_CORNER]
  set vdd [environment SIGNOFF_VDD]
  set temp [environment SIGNOFF_TEMP]
  set same [expr {$vdd == $trim_vdd && $temp == $trim_temp}]
  set trim_comment "block runs of model/record.tcl at $corner process, $trim_vdd V and $trim_temp C"
  set corner_comment "block runs of model/record.tcl at $corner, $vdd V and $temp C"

  set blocks [open_block_deck $folder model_blocks "noofuse model record blocks" \
    [model_decks::blocks] "i(vfuse) v(com) i(vref) v(sense)"]
  set comparator [open_block_deck $folder model_comparator "noofuse model record comparator" \
    [model_decks::comparator] ""]

  if {$mode eq "blocks"} {
    set transient [open_block_deck $folder model_transient "noofuse model record wake and settle" \
      [model_decks::transient] "i(vwake_ref) v(com)"]
    set figures [model_parameter_files $folder $blocks $transient $comparator $corner $vdd $temp \
      model/record.tcl]
    dict set figures mirror_ratio \
      [expr {[dict get $figures fuse_current_ua] / [dict get $figures reference_current_ua]}]
  } else {
    set trim [block_terms $blocks $comparator $trim_vdd $trim_temp]
    set figures [expr {$same ? $trim : [block_terms $blocks $comparator $vdd $temp]}]
    model_record::write_values [file join $folder terms_trim.txt] "mismatch terms, $trim_comment" $trim
    model_record::write_values [file join $folder terms_corner.txt] "mismatch terms, $corner_comment" $figures
  }
  dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
  }
}

# Record

# Scratch configuration: the main one, with the record's block runs as two command benches
proc write_configuration {path} {
  global cells mismatch_samples
  set cell_list "\[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
  set lines [list "# Written by model/record.tcl for its block runs" {include = "signoff/noofuse.toml"} ""]
  foreach bench {blocks mismatch} samples [list 0 $mismatch_samples] {
    lappend lines {[[bench]]} "name = \"record_$bench\"" "command = \"tclsh model/record.tcl $bench\"" \
      "cell = $cell_list" ""
    lappend lines {[[spec]]} "name = \"record_${bench}_mirror_ratio\"" \
      "figure = \"record_$bench.mirror_ratio\"" "stretch = true"
    if {$samples} {
      lappend lines "samples = $samples"
    }
    lappend lines ""
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}

# Folders of one bench's runs, by corner and sample (0 for the nominal run)
proc run_folders {runs bench} {
  set found [dict create]
  foreach folder [glob -nocomplain -directory [file join $runs $bench spec record_$bench] -type d *] {
    set name [file tail $folder]
    if {[regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {
      dict set found $corner $sample $folder
    } else {
      dict set found $name 0 $folder
    }
  }
  return $found
}

proc signoff_runs {configuration bench samples options out} {
  set log [file join $out signoff_$bench.log]
  if {[catch {exec signoff sim $configuration record_$bench -j 2 --samples $samples {*}$options \
      --out [file join $out runs $bench] >$log 2>@1} message]} {
    error "signoff sim of the $bench runs failed, see $log: $message"
  }
}

proc model_threshold {console margin code target bracket} {
  global resolution_pct
  return [trim_search::threshold [list model_session::read $console 0 $margin $code] \
    [expr {[lindex $bracket 0] * $target}] [expr {[lindex $bracket 1] * $target}] $resolution_pct]
}

proc model_calibrate {console} {
  return [trim_search::calibrate [list apply {{console code} {
    model_session::read $console 16 normal $code $::calibration_ohm
  }} $console]]
}

proc load_parameters {console path parameters comment} {
  model_parameters::write_file $path $parameters $comment
  model_session::load $console $path
}

proc percent {ohms target} {
  return [format %.3f [trim_search::error_pct $ohms $target]]
}

# Nominal part at the corner: thresholds at every code, margin taps mapped and unmapped
proc code_sweep {console corner folder} {
  global targets sweep_bracket
  model_session::load $console [file join $folder model_corner.txt]
  set rows {}
  for {set code 0} {$code < 16} {incr code} {
    set normal [model_threshold $console normal $code 3000.0 $sweep_bracket]
    set row [list $corner $code [format %.1f $normal] [percent $normal 3000.0]]
    foreach margin {low high} {
      set target [dict get $targets $margin]
      set mapped [trim_map::code $margin $code]
      set ohms [model_threshold $console $margin $mapped $target $sweep_bracket]
      set unmapped [model_threshold $console $margin $code $target $sweep_bracket]
      lappend row $mapped [format %.1f $ohms] [percent $ohms $target] [format %.1f $unmapped] [percent $unmapped $target]
    }
    lappend rows $row
  }
  return $rows
}

# Spread of each mismatch term over the mismatch runs at one corner
proc term_spreads {folders} {
  global terms mismatch_samples
  set trim_values [dict create]
  set corner_values [dict create]
  for {set sample 1} {$sample <= $mismatch_samples} {incr sample} {
    set folder [dict get $folders $sample]
    set trim [model_record::read_values [file join $folder terms_trim.txt] $terms]
    set corner [model_record::read_values [file join $folder terms_corner.txt] $terms]
    foreach name $terms {
      dict lappend trim_values $name [dict get $trim $name]
      dict lappend corner_values $name [dict get $corner $name]
    }
  }
  set spreads [dict create]
  foreach name $terms {
    dict set spreads $name [model_record::spread [dict get $trim_values $name] [dict get $corner_values $name]]
  }
  return $spreads
}

# Deviations of one model part at the trim conditions and at the corner. The mirror ratio, the
# comparator offset and each tap ratio are drawn independently of one another. The three offsets
# take one draw, since one comparator makes them, each scaled by its own sigma.
proc draw_part {spreads} {
  set trim [dict create]
  set corner [dict create]
  foreach group {mirror_ratio offset low_tap_ratio high_tap_ratio} {
    set first [model_record::gaussian]
    set second [model_record::gaussian]
    set names [expr {$group eq "offset" ? {offset_low_mv offset_normal_mv offset_high_mv} : [list $group]}]
    foreach name $names {
      set spread [dict get $spreads $name]
      lassign [model_record::correlate $first $second [dict get $spread trim_sigma] \
        [dict get $spread corner_sigma] [dict get $spread correlation]] trim_value corner_value
      dict set trim $name $trim_value
      dict set corner $name $corner_value
    }
  }
  return [list $trim $corner]
}

# Model parts trimmed at 1.8 V and 27 C, then read at the corner with the code held and mapped. A
# part whose trim does not bracket the calibration resistor is kept as untrimmed, with no figures.
proc trimmed_parts {console corner out trim nominal spreads} {
  global targets sample_bracket model_samples draw_seed
  model_record::seed $draw_seed
  set rows {}
  for {set part 1} {$part <= $model_samples} {incr part} {
    lassign [draw_part $spreads] trim_deviations corner_deviations
    load_parameters $console [file join $out part_trim.txt] \
      [model_record::part_parameters $trim $trim_deviations] "model part $part at $corner process, trim conditions"
    if {[catch {model_calibrate $console} code]} {
      if {![string match "*not bracketed*" $code]} {
        error $code
      }
      lappend rows [list $corner $part untrimmed none none none]
      continue
    }
    load_parameters $console [file join $out part_corner.txt] \
      [model_record::part_parameters $nominal $corner_deviations] "model part $part at $corner"
    set row [list $corner $part $code]
    foreach margin {normal low high} {
      set target [dict get $targets $margin]
      set ohms [model_threshold $console $margin [trim_map::code $margin $code] $target $sample_bracket]
      lappend row [format %.4f [trim_search::error_pct $ohms $target]]
    }
    lappend rows $row
  }
  return $rows
}

# Least, greatest, mean, sigma and counts past 10% and 20% of each tap, untrimmed parts counted as past both
proc spread_summary {corner rows} {
  set codes {}
  set untrimmed 0
  set errors [dict create normal {} low {} high {}]
  foreach row $rows {
    lassign $row - - code normal low high
    if {$code eq "untrimmed"} {
      incr untrimmed
      continue
    }
    lappend codes $code
    dict lappend errors normal $normal
    dict lappend errors low $low
    dict lappend errors high $high
  }
  set summary {}
  foreach margin {normal low high} {
    set values [dict get $errors $margin]
    set figures [model_record::statistics $values]
    lappend summary [list $corner $margin [llength $rows] $untrimmed \
      [format %.2f [dict get $figures least]] [format %.2f [dict get $figures greatest]] \
      [format %.3f [dict get $figures mean]] [format %.3f [dict get $figures sigma]] \
      [expr {[model_record::outside $values 10] + $untrimmed}] [expr {[model_record::outside $values 20] + $untrimmed}]]
  }
  set code_figures [model_record::statistics $codes]
  return [list $summary [list [dict get $code_figures least] [dict get $code_figures greatest] \
    [format %.2f [dict get $code_figures mean]]]]
}

proc record {out} {
  global root mismatch_samples model_samples
  set names $model_parameters::names
  file mkdir $out
  set command "tclsh model/record.tcl $out"
  set commit [exec git -C $root rev-parse --short HEAD]
  if {[exec git -C $root status --porcelain] ne ""} {
    append commit " with uncommitted changes"
  }

  # block runs at every corner of the main configuration
  # The nominal and mismatch runs are two calls, since --samples applies to every bench of a call.
  # A row with samples runs at typical alone unless told its corners, so the mismatch call names
  # the corners that the nominal call ran.
  set configuration [file join $out record.toml]
  write_configuration $configuration
  set runs [file join $out runs]
  signoff_runs $configuration blocks 0 {} $out
  set nominal [run_folders $runs blocks]
  set corners [lsort [dict keys $nominal]]
  if {![llength $corners]} {
    error "no block runs in $runs"
  }
  signoff_runs $configuration mismatch $mismatch_samples [list --corner [join $corners ,]] $out
  set mismatch [run_folders $runs mismatch]
  foreach corner $corners {
    for {set sample 1} {$sample <= $mismatch_samples} {incr sample} {
      if {![dict exists $mismatch $corner $sample]} {
        error "mismatch sample $sample at $corner is missing from $runs"
      }
    }
  }

  # model at each corner
  set console [model_session::open_console [model_session::compile $root $out] [file join $out console.log]]
  set status [catch {
    set sweep_rows {}
    set term_rows {}
    set summary_rows {}
    set code_rows {}
    set part_rows {}
    foreach corner $corners {
      set folder [dict get $nominal $corner 0]
      set trim [model_record::read_values [file join $folder model_trim.txt] $names]
      set nominal_corner [model_record::read_values [file join $folder model_corner.txt] $names]
      model_session::load $console [file join $folder model_trim.txt]
      set nominal_code [model_calibrate $console]
      lappend sweep_rows {*}[code_sweep $console $corner $folder]

      set spreads [term_spreads [dict get $mismatch $corner]]
      dict for {name spread} $spreads {
        lappend term_rows [list $corner $name \
          [format %.4g [dict get $spread trim_mean]] [format %.4g [dict get $spread trim_sigma]] \
          [format %.4g [dict get $spread corner_mean]] [format %.4g [dict get $spread corner_sigma]] \
          [format %.3f [dict get $spread correlation]]]
      }

      set rows [trimmed_parts $console $corner $out $trim $nominal_corner $spreads]
      lappend part_rows {*}$rows
      lassign [spread_summary $corner $rows] summary codes
      lappend summary_rows {*}$summary
      lappend code_rows [list $corner $nominal_code {*}$codes]
    }
  } message options]
  model_session::close_console $console
  if {$status} {
    return -options $options $message
  }

  # tables
  set sweep_header {corner code normal_ohm normal_pct low_code low_ohm low_pct low_unmapped_ohm
    low_unmapped_pct high_code high_ohm high_pct high_unmapped_ohm high_unmapped_pct}
  set term_header {corner term trim_mean trim_sigma corner_mean corner_sigma correlation}
  set summary_header {corner tap parts untrimmed least_pct greatest_pct mean_pct sigma_pct
    outside_10pct outside_20pct}
  set code_header {corner nominal_code least_code greatest_code mean_code}
  set part_header {corner part code normal_pct low_pct high_pct}
  model_record::write_csv [file join $out threshold_vs_code.csv] $sweep_header $sweep_rows
  model_record::write_csv [file join $out mismatch_terms.csv] $term_header $term_rows
  model_record::write_csv [file join $out trimmed_spread.csv] $summary_header $summary_rows
  model_record::write_csv [file join $out trimmed_parts.csv] $part_header $part_rows

  set text [join [list \
    "Model record of noofuse_core_model at [join $corners {, }] (figures from the model)" \
    "Run: $command, commit $commit." \
    "Parameters from block runs of model/record.tcl under signoff sim, nominal and $mismatch_samples\
mismatch samples at each corner, on the main configuration's netlists (extracted mirror, reference\
leg and comparator, schematic mux)." \
    "" \
    "Trimmed thresholds of $model_samples model parts a corner, trimmed at 1.8 V and 27 C,\
margin codes mapped, error in % from 3, 1.5 and 6 kOhm" \
    [model_record::table $summary_header $summary_rows] \
    "" \
    "Trim codes of the model parts" \
    [model_record::table $code_header $code_rows] \
    "" \
    "Mismatch terms over the block runs' samples, at 1.8 V and 27 C (trim) and at the corner" \
    [model_record::table $term_header $term_rows] \
    "" \
    "Nominal model thresholds against trim code, in Ohm and % from target" \
    [model_record::table $sweep_header $sweep_rows] \
    ""] \n]
  set channel [open [file join $out record.txt] w]
  puts -nonewline $channel $text
  close $channel

  # plots
  foreach data {threshold_vs_code trimmed_parts} plot {threshold_vs_code trimmed_spread} \
      picture {model-threshold-vs-code model-trimmed-spread} {
    exec gnuplot -e "data='[file join $out $data.csv]'" -e "output='[file join $root doc $picture.png]'" \
      -e "run='$command, commit $commit'" -e "corners='$corners'" -e "parts=$model_samples" \
      [file join $root doc plots model_$plot.gp] 2>@1
  }
}

set sessions {}
set mode [lindex $argv 0]
if {$mode in {blocks mismatch}} {
  set status [catch {block_runs $mode} message]
  foreach session $sessions {
    spice_session::close_deck $session
  }
  if {$status} {
    puts stderr "model record block runs failed: $message"
    exit 1
  }
} elseif {[llength $argv] == 1} {
  if {[catch {record $mode} message]} {
    puts stderr "model record failed: $message"
    exit 1
  }
} else {
  puts stderr "usage: tclsh model/record.tcl OUT_FOLDER"
  exit 2
}
