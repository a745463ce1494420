noofuse core capacitance on com and sense in the read state at the normal tap

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbias bias_supply 0 {vdd}

* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref
Ibias bias_supply bias_gate 10u
Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 0 selected at the normal tap, trim code 0111, strobe and discharge low, awake
Vselect select 0 {vccd}
Xcore vdda 0 iref 0 0 0
+ select 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 select 0 0 0 0 0 0 0 0
+ 0 select 0
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal cmp noofuse_core
Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2

* fuse 0 at the threshold, the others intact, each with the 0.2 pF pin that every bench gives a
* fuse, because the selected pin's load sits on com through a switch of under 200 Ohm
Rfuse0 fuse0 0 3k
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
Ccal_pin cal 0 0.2p

* measurement currents, switched on one at a time
Icom 0 xcore.com dc 0 ac 0
Isense 0 xcore.sense dc 0 ac 0

.control
set num_threads=1
.endc

.include benches/lib/core_caps_measure.spi

.end
