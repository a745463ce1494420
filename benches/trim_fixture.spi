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

* Selects are static through a decision, so sources stand in for their buffers' steady levels.
* Only the strobe, which moves, comes through a kit buffer.
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0
Vsel4 sel4 0 dc 0
Vsel5 sel5 0 dc 0
Vsel6 sel6 0 dc 0
Vsel7 sel7 0 dc 0
Vsel8 sel8 0 dc 0
Vsel9 sel9 0 dc 0
Vsel10 sel10 0 dc 0
Vsel11 sel11 0 dc 0
Vsel12 sel12 0 dc 0
Vsel13 sel13 0 dc 0
Vsel14 sel14 0 dc 0
Vsel15 sel15 0 dc 0
Vsel16 sel16 0 dc 0
Vtrim_sel0 trim_sel0 0 dc 0
Vtrim_sel1 trim_sel1 0 dc 0
Vtrim_sel2 trim_sel2 0 dc 0
Vtrim_sel3 trim_sel3 0 dc 0
Vtrim_sel4 trim_sel4 0 dc 0
Vtrim_sel5 trim_sel5 0 dc 0
Vtrim_sel6 trim_sel6 0 dc 0
Vtrim_sel7 trim_sel7 0 dc 0
Vtrim_sel8 trim_sel8 0 dc 0
Vtrim_sel9 trim_sel9 0 dc 0
Vtrim_sel10 trim_sel10 0 dc 0
Vtrim_sel11 trim_sel11 0 dc 0
Vtrim_sel12 trim_sel12 0 dc 0
Vtrim_sel13 trim_sel13 0 dc 0
Vtrim_sel14 trim_sel14 0 dc 0
Vtrim_sel15 trim_sel15 0 dc 0
Vmargin_sel0 margin_sel0 0 dc 0
Vmargin_sel1 margin_sel1 0 dc 0
Vmargin_sel2 margin_sel2 0 dc 0
Vapd apd 0 dc 0
Vstrobe strobe_in 0 pulse(0 {vccd} 2n 0.5n 0.5n 100n 200n)
Xstrobe_buffer strobe_in 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2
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
Xcore vdda 0 iref apd strobe
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7 trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ margin_sel0 margin_sel1 margin_sel2
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal cmp noofuse_core
