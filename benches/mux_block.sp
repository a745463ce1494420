noofuse mux channel on-resistance with the pin at 0 to 0.6 V

Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}

* channel 0 selected, the other selects, apd and discharge low, the other pins on vss
Xmux vdda 0 0 0 vccd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fuse0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 com fuse_mux

* read current into com, as the mirror's fuse output gives it
Icom vdda com 50u

* selected pin, swept by the measurement
Vpin fuse0 0 0

.control
set num_threads=1
.endc

.include benches/lib/mux_block_measure.spi

.end
