#!/usr/bin/env tclsh
# Writes the benches' surroundings of the macro: read_fixture.spi for the read and power-down decks,
# and trim_fixture.spi for the trim bench.

set folder [file dirname [info script]]
set out [open [file join $folder read_fixture.spi] w]

proc line {args} {
  global out
  puts $out [join $args]
}

proc core_instance {discharge} {
  global sel_nodes trim_nodes margin_nodes fuse_nodes
  line "Xcore vdda 0 iref apd strobe $discharge"
  line "+ [join $sel_nodes]"
  line "+ [join $trim_nodes]"
  line "+ [join $margin_nodes]"
  line "+ [join $fuse_nodes]"
  line "+ cal cmp noofuse_core"
}

proc supplies_and_bias {} {
  line "* supplies"
  line "Vdda vdda 0 {vdd}"
  line "Vccd vccd 0 {vccd}"
  line "Vbias bias_supply 0 {vdd}"
  line ""
  line "* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref"
  line "Ibias bias_supply bias_gate 10u"
  line "Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
  line "Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
}

set core_inputs [list apd strobe discharge]
set sel_nodes {}
for {set i 0} {$i <= 16} {incr i} {lappend sel_nodes sel$i}
set trim_nodes {}
for {set i 0} {$i <= 15} {incr i} {lappend trim_nodes trim_sel$i}
set margin_nodes [list margin_sel0 margin_sel1 margin_sel2]
set fuse_nodes {}
for {set i 0} {$i <= 15} {incr i} {lappend fuse_nodes fuse$i}
set word_nodes {}
for {set i 15} {$i >= 0} {incr i -1} {lappend word_nodes word$i}

line "* noofuse read fixture, written by benches/gen_fixture.tcl: do not edit"
line "* Decks supply the pin sources (clk_src rst_n_src pd_src margin1_src margin0_src"
line "* trim3_src .. trim0_src) and the fuse resistors, then include this file."
line ""
line "* KLU factors the whole core about 30% faster than Sparse 1.3, with the same figures to five"
line "* digits on the read at tt. It breaks .noise, which no deck on this fixture runs."
line ".option klu"
line ""
supplies_and_bias
line ""
line "* logic inputs through 1 kOhm sources into kit buffers"
set pins [list clk rst_n pd margin1 margin0 trim3 trim2 trim1 trim0]
foreach pin $pins {
  line "R${pin}_source ${pin}_src ${pin}_pin 1k"
  line "X${pin}_buffer ${pin}_pin 0 0 vccd vccd ${pin}_buf sky130_fd_sc_hd__buf_2"
}
line "Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2"
line ""
line "* sequencer in Icarus"
set analog_in [concat [lmap p $pins {string cat $p _buf}] cmp_buf]
set digital_in [lmap p $pins {string cat $p _d}]
lappend digital_in cmp_d
line "Ainputs \[[join $analog_in]\] \[[join $digital_in]\] logic_in"
line ".model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p"
set core_digital [lmap n [concat $core_inputs [lreverse $margin_nodes] [lreverse $sel_nodes]] {string cat $n _d}]
set trim_digital [lmap n [lreverse $trim_nodes] {string cat $n _d}]
set word_digital [lmap n [concat $word_nodes done] {string cat $n _d}]
line "Asequencer \[[join $digital_in]\]"
line "+ \[[join [concat $core_digital $trim_digital $word_digital]]\] sequencer"
line ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/rtl/noofuse_seq_cosim\"\]"
line ""
line "* sequencer outputs into kit buffers that drive the core"
set core_all [concat $core_inputs $margin_nodes $sel_nodes $trim_nodes]
line "Aoutputs \[[join [lmap n $core_all {string cat $n _d}]]\]"
line "+ \[[join [lmap n $core_all {string cat $n _seq}]]\] logic_out"
line ".model logic_out dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n"
foreach n $core_all {
  line "X${n}_buffer ${n}_seq 0 0 vccd vccd $n sky130_fd_sc_hd__buf_2"
}
line ""
line "* word and done for measurement"
line "Aword \[[join $word_digital]\] \[[join [lmap n [concat $word_nodes done] {string cat $n _out}]]\] logic_out"
line ""
line "* core"
core_instance discharge
line ""
line "* fuse and cal pin capacitance"
foreach n [concat $fuse_nodes cal] {
  line "C${n}_pin $n 0 0.2p"
}

close $out

# trim bench: static selects and one strobe pulse through kit buffers, cal loaded by the tester
set out [open [file join $folder trim_fixture.spi] w]
line "* noofuse trim fixture, written by benches/gen_fixture.tcl: do not edit"
line "* The trim bench changes sources and resistors with alter, so names here are its interface."
line ""
supplies_and_bias
line ""
line "* core inputs from the sequencer's kit buffers, as in the read fixture"
foreach n [concat $sel_nodes $trim_nodes $margin_nodes apd] {
  line "V$n ${n}_src 0 dc 0"
  line "X${n}_buffer ${n}_src 0 0 vccd vccd $n sky130_fd_sc_hd__buf_2"
}
line "Vstrobe strobe_src 0 pulse(0 {vccd} 2n 0.5n 0.5n 100n 200n)"
line "Xstrobe_buffer strobe_src 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2"
line "Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2"
line ""
line "* fuses: fuse0 is swept, the others intact; cal carries pad and tester capacitance"
foreach n $fuse_nodes {
  line "Rfuse[string range $n 4 end] $n 0 1k"
  line "C${n}_pin $n 0 0.2p"
}
line "Rcal cal 0 2932"
line "Ccal_tester cal 0 20p"
line ""
line "* core"
core_instance 0
close $out
