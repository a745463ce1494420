# Decks of the model bench's block runs. Benches alter the sources named here.

namespace eval model_decks {
  variable buffer sky130_fd_sc_hd__buf_2
  variable sink "sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
}

proc model_decks::write {path title header netlist body} {
  set channel [open $path w]
  puts $channel $title
  puts $channel ".include $header"
  puts $channel ".include $netlist"
  puts $channel $body
  puts $channel ".end"
  close $channel
}

# Mirror outputs and mux channel against node voltage, and reference leg taps
proc model_decks::blocks {} {
  variable buffer
  variable sink
  set lines {}

  lappend lines "* supplies" "Vdda vdda 0 {vdd}" "Vccd vccd 0 {vccd}" "Vbias bias_supply 0 {vdd}" ""

  lappend lines "* chip bias generator: ideal 10 uA into an nfet diode, copied onto each iref"
  lappend lines "Ibias bias_supply bias_gate 10u"
  lappend lines "Xbias_diode bias_gate bias_gate 0 0 $sink"
  lappend lines "Xbias_sink iref bias_gate 0 0 $sink"
  lappend lines ""

  lappend lines "* mirror, fuse output through mux channel 0 onto the held fuse pin"
  lappend lines "Xapd_buffer 0 0 0 vccd vccd apd $buffer"
  lappend lines "Xmirror vdda 0 iref apd com out_ref sccm_mirror"
  lappend lines "Xsel0_buffer vccd 0 0 vccd vccd sel0 $buffer"
  lappend lines "Xmux vdda 0 apd 0 sel0 [lrepeat 16 0]"
  lappend lines "+ [lmap index [lsequence 16] {format fuse%d $index}] cal com fuse_mux"
  lappend lines "Vfuse fuse0 0 0.3"
  foreach index [lrange [lsequence 16] 1 end] {
    lappend lines "Rfuse$index fuse$index 0 1k"
  }
  lappend lines "Rcal cal 0 2932" ""

  # A resistor load would tie the reference output's voltage to its current.
  lappend lines "* reference output held" "Vref out_ref 0 0.3" ""

  lappend lines "* reference leg from a stimulus current"
  lappend lines "* The taps carry no current, so each tap voltage is its resistance times 50 uA."
  lappend lines "Itop vdda top 50u"
  foreach index [lsequence 16] {
    lappend lines "Vtrim_sel$index trim_sel${index}_src 0 dc 0"
    lappend lines "Xtrim_sel${index}_buffer trim_sel${index}_src 0 0 vccd vccd trim_sel$index $buffer"
  }
  foreach index {0 1 2} {
    lappend lines "Vmargin_sel$index margin_sel${index}_src 0 dc 0"
    lappend lines "Xmargin_sel${index}_buffer margin_sel${index}_src 0 0 vccd vccd margin_sel$index $buffer"
  }
  lappend lines "Xleg vdda 0 apd top margin_sel0 margin_sel1 margin_sel2"
  lappend lines "+ [lmap index [lsequence 16] {format trim_sel%d $index}] sense ref_leg" ""

  return [join $lines \n]
}

# Comparator with its inputs held behind 3 kOhm each and the strobe through a kit buffer
proc model_decks::comparator {} {
  variable buffer
  return [join [list \
    "Vdda vdda 0 {vdd}" "Vccd vccd 0 {vccd}" "" \
    "Vinp inp_source 0 dc 0.15" "Vinn inn_source 0 dc 0.15" \
    "Rinp_source inp_source inp 3k" "Rinn_source inn_source inn 3k" "" \
    "Vstrobe strobe_src 0 pulse(0 {vccd} 2n 0.5n 0.5n 100n 200n)" \
    "Xstrobe_buffer strobe_src 0 0 vccd vccd strobe $buffer" "" \
    "Xcomparator vdda 0 inp inn strobe cmp strongarm" "" \
    "* the sequencer's input buffer as the load on cmp" \
    "Xcmp_buffer cmp 0 0 vccd vccd cmp_buf $buffer"] \n]
}

# Wake of a mirror from power-down, and the settle of com on a mirror already awake
proc model_decks::transient {} {
  variable buffer
  variable sink
  set lines {}

  lappend lines "* supplies" "Vdda vdda 0 {vdd}" "Vccd vccd 0 {vccd}" "Vbias bias_supply 0 {vdd}" ""

  lappend lines "* one chip bias generator for each mirror, so that the wake does not disturb the settle"
  foreach name {wake settle} {
    lappend lines "I${name}_bias bias_supply ${name}_bias_gate 10u"
    lappend lines "X${name}_bias_diode ${name}_bias_gate ${name}_bias_gate 0 0 $sink"
    lappend lines "X${name}_bias_sink ${name}_iref ${name}_bias_gate 0 0 $sink"
  }
  lappend lines ""

  lappend lines "* wake: apd falls at 20 ns, outputs held"
  lappend lines "Vwake_apd wake_apd_src 0 pwl(0 {vccd} 20n {vccd} 21n 0)"
  lappend lines "Xwake_apd_buffer wake_apd_src 0 0 vccd vccd wake_apd $buffer"
  lappend lines "Xwake_mirror vdda 0 wake_iref wake_apd wake_fuse wake_top sccm_mirror"
  lappend lines "Vwake_fuse wake_fuse 0 0.15"
  lappend lines "Vwake_ref wake_top 0 0.35" ""

  lappend lines "* settle: at 20 ns the mux moves from channel 1 (1 kOhm, intact) to channel 0 (3 kOhm, at"
  lappend lines "* the threshold), with the comparator on com, and on com and each pin the wiring that the"
  lappend lines "* drawn core adds to the mux's (9 and 3 fF in its extraction)"
  lappend lines "Xsettle_apd_buffer 0 0 0 vccd vccd settle_apd $buffer"
  lappend lines "Xsettle_mirror vdda 0 settle_iref settle_apd com settle_top sccm_mirror"
  lappend lines "Vsettle_ref settle_top 0 0.35"
  lappend lines "Vsel0 sel0_src 0 pwl(0 0 20n 0 21n {vccd})"
  lappend lines "Vsel1 sel1_src 0 pwl(0 {vccd} 20n {vccd} 21n 0)"
  lappend lines "Xsel0_buffer sel0_src 0 0 vccd vccd sel0 $buffer"
  lappend lines "Xsel1_buffer sel1_src 0 0 vccd vccd sel1 $buffer"
  lappend lines "Xmux vdda 0 settle_apd 0 sel0 sel1 [lrepeat 15 0]"
  lappend lines "+ [lmap index [lsequence 16] {format fuse%d $index}] cal com fuse_mux"
  foreach index [lsequence 16] {
    lappend lines "Rfuse$index fuse$index 0 [expr {$index == 0 ? {3k} : {1k}}]"
    lappend lines "Cfuse$index fuse$index 0 0.203p"
  }
  lappend lines "Rcal cal 0 2932" "Ccal cal 0 20.003p" "Ccom com 0 9f"
  lappend lines "Vsense sense_src 0 0.15" "Rsense sense_src sense 3k"
  lappend lines "Xcomparator vdda 0 com sense 0 cmp strongarm"

  return [join $lines \n]
}

proc model_decks::lsequence {count} {
  set values {}
  for {set index 0} {$index < $count} {incr index} {
    lappend values $index
  }
  return $values
}
