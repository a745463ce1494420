* fuse_mux: seventeen transmission gates onto com

* One channel. ref_leg repeats it as ref_leg_gate for its replica, margin and
* dummy gates, so change the two together.
.subckt fuse_mux_gate vdda vss sel com pin

* inverter for the PMOS gate
* minimum size, it only drives the 2 um PMOS gate
XINVN selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP selb sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch
* 2 x 10 um fingers share the com drain, 171 Ohm worst at ss, 1.62 V, -40 C
XN1 com sel pin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XN2 com sel pin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
* The PMOS hardly conducts over the 0 to 0.6 V signal range, so it is kept
* small to spare com capacitance.
XP1 com selb pin vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fuse_mux_gate

.subckt fuse_mux vdda vss apd discharge sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15 cal com

* fuse channels
Xchannel0 vdda vss sel0 com fuse0 fuse_mux_gate
Xchannel1 vdda vss sel1 com fuse1 fuse_mux_gate
Xchannel2 vdda vss sel2 com fuse2 fuse_mux_gate
Xchannel3 vdda vss sel3 com fuse3 fuse_mux_gate
Xchannel4 vdda vss sel4 com fuse4 fuse_mux_gate
Xchannel5 vdda vss sel5 com fuse5 fuse_mux_gate
Xchannel6 vdda vss sel6 com fuse6 fuse_mux_gate
Xchannel7 vdda vss sel7 com fuse7 fuse_mux_gate
Xchannel8 vdda vss sel8 com fuse8 fuse_mux_gate
Xchannel9 vdda vss sel9 com fuse9 fuse_mux_gate
Xchannel10 vdda vss sel10 com fuse10 fuse_mux_gate
Xchannel11 vdda vss sel11 com fuse11 fuse_mux_gate
Xchannel12 vdda vss sel12 com fuse12 fuse_mux_gate
Xchannel13 vdda vss sel13 com fuse13 fuse_mux_gate
Xchannel14 vdda vss sel14 com fuse14 fuse_mux_gate
Xchannel15 vdda vss sel15 com fuse15 fuse_mux_gate

* calibration channel
Xchannel16 vdda vss sel16 com cal fuse_mux_gate

* row end dummies, every side on vss
* They give the end channels the same neighbours as the rest. Their com side stays off com, so
* com carries seventeen gate drains like sense in ref_leg.
Xdummy0 vdda vss vss vss vss fuse_mux_gate
Xdummy1 vdda vss vss vss vss fuse_mux_gate

* power-down clamp
* Holds com at vss while the core is off. Floating, com charges above vdda and dumps that into
* bit 0's fuse at wake. Minimum size, because it only holds the node: off at ff, 1.98 V and
* 85 C it leaks 28 pA at 1.98 V and 6 pA at 0.6 V, under a millionth of the 50 uA leg. ref_leg
* carries the same device on sense, so the two inputs keep equal loads.
XCLAMP com apd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge after each decision
* Empties com from near vdda after an open fuse within a few ns of the 50 ns it gets, and holds
* it under 0.1 V while the recovering mirror still drives it (37 mV at 50 uA, slow), so the
* fuse-side units are back in saturation before the next select. Off at ff, 1.98 V and 85 C it
* leaks 65 pA. Its 2 fF of junction is not copied onto sense, against com's 0.7 pF.
XDISCHARGE com discharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fuse_mux
