noofuse mirror block alone, each output swept with the other held, and iref headroom

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbias bias_supply 0 {vdd}

* apd held low through a 1 kOhm source and a kit buffer
Vapd apd_src 0 0
Rapd_source apd_src apd_pin 1k
Xapd_buffer apd_pin 0 0 vccd vccd apd sky130_fd_sc_hd__buf_2

* chip bias generator: ideal 10 uA into an nfet diode, copied onto iref
Ibias bias_supply bias_gate 10u
Xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_sink iref bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xmirror vdda 0 iref apd out_fuse out_ref sccm_mirror

Vfuse out_fuse 0 0.3
Vref out_ref 0 0.3

.control
set num_threads=1
.endc

.include benches/lib/mirror_measure.spi

.end
