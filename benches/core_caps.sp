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

* fuse 0 at the threshold, the others intact, no pin capacitance
Rfuse0 fuse0 0 3k
Rfuse1 fuse1 0 1k
Rfuse2 fuse2 0 1k
Rfuse3 fuse3 0 1k
Rfuse4 fuse4 0 1k
Rfuse5 fuse5 0 1k
Rfuse6 fuse6 0 1k
Rfuse7 fuse7 0 1k
Rfuse8 fuse8 0 1k
Rfuse9 fuse9 0 1k
Rfuse10 fuse10 0 1k
Rfuse11 fuse11 0 1k
Rfuse12 fuse12 0 1k
Rfuse13 fuse13 0 1k
Rfuse14 fuse14 0 1k
Rfuse15 fuse15 0 1k
Rcal cal 0 2932

* measurement currents, switched on one at a time
Icom 0 xcore.com dc 0 ac 0
Isense 0 xcore.sense dc 0 ac 0

.control
set num_threads=1
.endc

.include benches/lib/core_caps_measure.spi

.end
