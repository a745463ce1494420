* noofuse trim fixture, written by benches/gen_fixture.tcl: do not edit
* The trim bench changes sources and resistors with alter, so names here are its interface.

* supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbias bias_supply 0 {vdd}

* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref
Ibias bias_supply bias_gate 10u
Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core inputs from the sequencer's kit buffers, as in the read fixture
Vsel0 sel0_src 0 dc 0
Xsel0_buffer sel0_src 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
Vsel1 sel1_src 0 dc 0
Xsel1_buffer sel1_src 0 0 vccd vccd sel1 sky130_fd_sc_hd__buf_2
Vsel2 sel2_src 0 dc 0
Xsel2_buffer sel2_src 0 0 vccd vccd sel2 sky130_fd_sc_hd__buf_2
Vsel3 sel3_src 0 dc 0
Xsel3_buffer sel3_src 0 0 vccd vccd sel3 sky130_fd_sc_hd__buf_2
Vsel4 sel4_src 0 dc 0
Xsel4_buffer sel4_src 0 0 vccd vccd sel4 sky130_fd_sc_hd__buf_2
Vsel5 sel5_src 0 dc 0
Xsel5_buffer sel5_src 0 0 vccd vccd sel5 sky130_fd_sc_hd__buf_2
Vsel6 sel6_src 0 dc 0
Xsel6_buffer sel6_src 0 0 vccd vccd sel6 sky130_fd_sc_hd__buf_2
Vsel7 sel7_src 0 dc 0
Xsel7_buffer sel7_src 0 0 vccd vccd sel7 sky130_fd_sc_hd__buf_2
Vsel8 sel8_src 0 dc 0
Xsel8_buffer sel8_src 0 0 vccd vccd sel8 sky130_fd_sc_hd__buf_2
Vsel9 sel9_src 0 dc 0
Xsel9_buffer sel9_src 0 0 vccd vccd sel9 sky130_fd_sc_hd__buf_2
Vsel10 sel10_src 0 dc 0
Xsel10_buffer sel10_src 0 0 vccd vccd sel10 sky130_fd_sc_hd__buf_2
Vsel11 sel11_src 0 dc 0
Xsel11_buffer sel11_src 0 0 vccd vccd sel11 sky130_fd_sc_hd__buf_2
Vsel12 sel12_src 0 dc 0
Xsel12_buffer sel12_src 0 0 vccd vccd sel12 sky130_fd_sc_hd__buf_2
Vsel13 sel13_src 0 dc 0
Xsel13_buffer sel13_src 0 0 vccd vccd sel13 sky130_fd_sc_hd__buf_2
Vsel14 sel14_src 0 dc 0
Xsel14_buffer sel14_src 0 0 vccd vccd sel14 sky130_fd_sc_hd__buf_2
Vsel15 sel15_src 0 dc 0
Xsel15_buffer sel15_src 0 0 vccd vccd sel15 sky130_fd_sc_hd__buf_2
Vsel16 sel16_src 0 dc 0
Xsel16_buffer sel16_src 0 0 vccd vccd sel16 sky130_fd_sc_hd__buf_2
Vtrim_sel0 trim_sel0_src 0 dc 0
Xtrim_sel0_buffer trim_sel0_src 0 0 vccd vccd trim_sel0 sky130_fd_sc_hd__buf_2
Vtrim_sel1 trim_sel1_src 0 dc 0
Xtrim_sel1_buffer trim_sel1_src 0 0 vccd vccd trim_sel1 sky130_fd_sc_hd__buf_2
Vtrim_sel2 trim_sel2_src 0 dc 0
Xtrim_sel2_buffer trim_sel2_src 0 0 vccd vccd trim_sel2 sky130_fd_sc_hd__buf_2
Vtrim_sel3 trim_sel3_src 0 dc 0
Xtrim_sel3_buffer trim_sel3_src 0 0 vccd vccd trim_sel3 sky130_fd_sc_hd__buf_2
Vtrim_sel4 trim_sel4_src 0 dc 0
Xtrim_sel4_buffer trim_sel4_src 0 0 vccd vccd trim_sel4 sky130_fd_sc_hd__buf_2
Vtrim_sel5 trim_sel5_src 0 dc 0
Xtrim_sel5_buffer trim_sel5_src 0 0 vccd vccd trim_sel5 sky130_fd_sc_hd__buf_2
Vtrim_sel6 trim_sel6_src 0 dc 0
Xtrim_sel6_buffer trim_sel6_src 0 0 vccd vccd trim_sel6 sky130_fd_sc_hd__buf_2
Vtrim_sel7 trim_sel7_src 0 dc 0
Xtrim_sel7_buffer trim_sel7_src 0 0 vccd vccd trim_sel7 sky130_fd_sc_hd__buf_2
Vtrim_sel8 trim_sel8_src 0 dc 0
Xtrim_sel8_buffer trim_sel8_src 0 0 vccd vccd trim_sel8 sky130_fd_sc_hd__buf_2
Vtrim_sel9 trim_sel9_src 0 dc 0
Xtrim_sel9_buffer trim_sel9_src 0 0 vccd vccd trim_sel9 sky130_fd_sc_hd__buf_2
Vtrim_sel10 trim_sel10_src 0 dc 0
Xtrim_sel10_buffer trim_sel10_src 0 0 vccd vccd trim_sel10 sky130_fd_sc_hd__buf_2
Vtrim_sel11 trim_sel11_src 0 dc 0
Xtrim_sel11_buffer trim_sel11_src 0 0 vccd vccd trim_sel11 sky130_fd_sc_hd__buf_2
Vtrim_sel12 trim_sel12_src 0 dc 0
Xtrim_sel12_buffer trim_sel12_src 0 0 vccd vccd trim_sel12 sky130_fd_sc_hd__buf_2
Vtrim_sel13 trim_sel13_src 0 dc 0
Xtrim_sel13_buffer trim_sel13_src 0 0 vccd vccd trim_sel13 sky130_fd_sc_hd__buf_2
Vtrim_sel14 trim_sel14_src 0 dc 0
Xtrim_sel14_buffer trim_sel14_src 0 0 vccd vccd trim_sel14 sky130_fd_sc_hd__buf_2
Vtrim_sel15 trim_sel15_src 0 dc 0
Xtrim_sel15_buffer trim_sel15_src 0 0 vccd vccd trim_sel15 sky130_fd_sc_hd__buf_2
Vmargin_sel0 margin_sel0_src 0 dc 0
Xmargin_sel0_buffer margin_sel0_src 0 0 vccd vccd margin_sel0 sky130_fd_sc_hd__buf_2
Vmargin_sel1 margin_sel1_src 0 dc 0
Xmargin_sel1_buffer margin_sel1_src 0 0 vccd vccd margin_sel1 sky130_fd_sc_hd__buf_2
Vmargin_sel2 margin_sel2_src 0 dc 0
Xmargin_sel2_buffer margin_sel2_src 0 0 vccd vccd margin_sel2 sky130_fd_sc_hd__buf_2
Vapd apd_src 0 dc 0
Xapd_buffer apd_src 0 0 vccd vccd apd sky130_fd_sc_hd__buf_2
Vstrobe strobe_src 0 pulse(0 {vccd} 2n 0.5n 0.5n 100n 200n)
Xstrobe_buffer strobe_src 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2
Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2

* fuses: fuse0 is swept, the others intact; cal carries pad and tester capacitance
Rfuse0 fuse0 0 1k
Cfuse0_pin fuse0 0 0.2p
Rfuse1 fuse1 0 1k
Cfuse1_pin fuse1 0 0.2p
Rfuse2 fuse2 0 1k
Cfuse2_pin fuse2 0 0.2p
Rfuse3 fuse3 0 1k
Cfuse3_pin fuse3 0 0.2p
Rfuse4 fuse4 0 1k
Cfuse4_pin fuse4 0 0.2p
Rfuse5 fuse5 0 1k
Cfuse5_pin fuse5 0 0.2p
Rfuse6 fuse6 0 1k
Cfuse6_pin fuse6 0 0.2p
Rfuse7 fuse7 0 1k
Cfuse7_pin fuse7 0 0.2p
Rfuse8 fuse8 0 1k
Cfuse8_pin fuse8 0 0.2p
Rfuse9 fuse9 0 1k
Cfuse9_pin fuse9 0 0.2p
Rfuse10 fuse10 0 1k
Cfuse10_pin fuse10 0 0.2p
Rfuse11 fuse11 0 1k
Cfuse11_pin fuse11 0 0.2p
Rfuse12 fuse12 0 1k
Cfuse12_pin fuse12 0 0.2p
Rfuse13 fuse13 0 1k
Cfuse13_pin fuse13 0 0.2p
Rfuse14 fuse14 0 1k
Cfuse14_pin fuse14 0 0.2p
Rfuse15 fuse15 0 1k
Cfuse15_pin fuse15 0 0.2p
Rcal cal 0 2932
Ccal_tester cal 0 20p

* core
Xcore vdda 0 iref apd strobe 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7 trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ margin_sel0 margin_sel1 margin_sel2
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal cmp noofuse_core
