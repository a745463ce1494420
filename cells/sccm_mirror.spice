* PMOS self-cascode bias mirror, 10 uA in, 50 uA to each leg

* one 10 uA self-cascode unit (Self Cascode Current Mirrors For Low Voltage
* Analog Circuits, sections 3 and 4)
.subckt sccm_unit vdda gate out
* Rail device in strong inversion. Eleven of these stay under 30 um of lvt
* width to hold power-down leakage at fast, and L = 1.5 leaves iref 0.52 V
* at slow.
XR mid gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* W/L 48 times the rail device puts it at the weak end of moderate inversion
* and 0.3 to 0.45 V across the rail device. L = 1 holds the ratio error under 1%.
XC out gate mid vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends sccm_unit

.subckt sccm_mirror vdda vss iref apd out_fuse out_ref

* power-down inverter
* long pfet because a 0.15 um pfet_01v8 leaks about 57 nA at fast
XIP apd_b apd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN apd_b apd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate pull-up and iref switch
* long for the same reason, since its leak would also add to the diode current
XPU gate apd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 13 mV drop at 10 uA at slow
XSW gate apd_b iref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* units in common-centroid row order, input unit XU6 in the middle
XU1 vdda gate out_fuse sccm_unit
XU2 vdda gate out_ref sccm_unit
XU3 vdda gate out_fuse sccm_unit
XU4 vdda gate out_ref sccm_unit
XU5 vdda gate out_ref sccm_unit
XU6 vdda gate gate sccm_unit
XU7 vdda gate out_fuse sccm_unit
XU8 vdda gate out_ref sccm_unit
XU9 vdda gate out_fuse sccm_unit
XU10 vdda gate out_fuse sccm_unit
XU11 vdda gate out_ref sccm_unit

.ends sccm_mirror
