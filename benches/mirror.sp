noofuse mirror compliance through the fuse mux, and iref headroom

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbias bias_supply 0 {vdd}
Vapd apd_in 0 0
Xapd_buffer apd_in 0 0 vccd vccd apd sky130_fd_sc_hd__buf_2

* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref
Ibias bias_supply bias_gate 10u
Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xmirror vdda 0 iref apd com out_ref sccm_mirror

* fuse output through channel 0 of the mux, the other channels off on 1 kOhm fuses
Vsel0 sel0_in 0 {vccd}
Xsel0_buffer sel0_in 0 0 vccd vccd sel0 sky130_fd_sc_hd__buf_2
Xmux vdda 0 apd 0 sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 cal com fuse_mux
Vfuse fuse0 0 0.3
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

* reference output held directly, since the reference leg sits in a narrow window near 0.35 V
Vref out_ref 0 0.3

.control
set num_threads=1
.endc

.include benches/lib/mirror_measure.spi

* swept currents for the datasheet plot, written into the run folder
.control
set wr_vecnames
wrdata mirror_currents.txt dc1.i(vfuse) dc2.i(vref)
.endc

.end
