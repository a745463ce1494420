noofuse strongarm decision time with 2 mV of input, either sign, at 0.15 V and 0.3 V

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}

* fuse node and reference tap near 0.15 V for two strobes, then near 0.3 V (the high-margin tap)
* for two more, each behind 3 kOhm. inp is 2 mV higher in the first strobe of each pair, and every
* change comes 75 ns before its strobe.
Vinp inp_source 0 pwl(0 0.151 175n 0.151 176n 0.149 375n 0.149 376n 0.301 575n 0.301 576n 0.299)
Vinn inn_source 0 pwl(0 0.149 175n 0.149 176n 0.151 375n 0.151 376n 0.299 575n 0.299 576n 0.301)
Rinp_source inp_source inp 3k
Rinn_source inn_source inn 3k

* strobe through a kit buffer from 1 kOhm, high for 100 ns of every 200 ns
Vstrobe strobe_source 0 pulse(0 {vccd} 49.5n 1n 1n 99n 200n)
Rstrobe_source strobe_source strobe_pin 1k
Xstrobe_buffer strobe_pin 0 0 vccd vccd strobe sky130_fd_sc_hd__buf_2

Xdut vdda 0 inp inn strobe cmp strongarm

* the sequencer's input buffer as the load on cmp
Xcmp_buffer cmp 0 0 vccd vccd cmp_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save strobe cmp xdut.setp_b xdut.setn_b
tran 0.05n 800n
.endc

.include benches/lib/strongarm_decision_measure.spi

.end
