* ref_leg: trimmed res_high_po reference string with replica gates

* Copy of fuse_mux_gate, device for device. Keep the two identical, because
* the selected trim gate cancels the mux on-resistance only as an exact replica.
.subckt ref_leg_gate vdda vss sel com pin

* inverter for the PMOS gate
XINVN selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP selb sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch
XN1 com sel pin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XN2 com sel pin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.29 ps=20.58
XP1 com selb pin vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ref_leg_gate

.subckt ref_leg vdda vss apd top margin_sel0 margin_sel1 margin_sel2
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15 sense

* 52 identical units of 136.4 Ohm (1500/11 Ohm at 325 Ohm/sq, heads included).
* Every tap is a whole number of units above trim7: 11 for low, 22 for normal
* and 44 for top. The trim step is one unit, 4.55% of 3 kOhm rather than 4.5%,
* so that all three taps are exact at code 7. At 5.73 um wide the 3 kOhm tap
* has 0.27% mismatch (1 sigma), mostly from the heads. The heads are 43% of a
* unit and have no temperature coefficient in the kit model, so from 27 C the
* string moves -1.6% at -40 C and +1.9% at 85 C, against -2.85% and +3.35%
* for the body alone.

* top to normal tap, 22 units
XR1 top h1 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR2 h1 h2 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR3 h2 h3 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR4 h3 h4 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR5 h4 h5 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR6 h5 h6 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR7 h6 h7 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR8 h7 h8 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR9 h8 h9 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR10 h9 h10 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR11 h10 h11 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR12 h11 h12 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR13 h12 h13 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR14 h13 h14 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR15 h14 h15 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR16 h15 h16 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR17 h16 h17 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR18 h17 h18 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR19 h18 h19 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR20 h19 h20 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR21 h20 h21 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR22 h21 normal vss sky130_fd_pr__res_high_po_5p73 l=1.125

* normal to low tap, 11 units
XR23 normal n1 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR24 n1 n2 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR25 n2 n3 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR26 n3 n4 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR27 n4 n5 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR28 n5 n6 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR29 n6 n7 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR30 n7 n8 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR31 n8 n9 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR32 n9 n10 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR33 n10 low vss sky130_fd_pr__res_high_po_5p73 l=1.125

* low tap to trim0, 4 units
XR34 low l1 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR35 l1 l2 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR36 l2 l3 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR37 l3 trim0 vss sky130_fd_pr__res_high_po_5p73 l=1.125

* trim steps, one unit each
XR38 trim0 trim1 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR39 trim1 trim2 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR40 trim2 trim3 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR41 trim3 trim4 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR42 trim4 trim5 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR43 trim5 trim6 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR44 trim6 trim7 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR45 trim7 trim8 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR46 trim8 trim9 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR47 trim9 trim10 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR48 trim10 trim11 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR49 trim11 trim12 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR50 trim12 trim13 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR51 trim13 trim14 vss sky130_fd_pr__res_high_po_5p73 l=1.125
XR52 trim14 trim15 vss sky130_fd_pr__res_high_po_5p73 l=1.125

* row end dummies
XRDUMMY1 vss vss vss sky130_fd_pr__res_high_po_5p73 l=1.125
XRDUMMY2 vss vss vss sky130_fd_pr__res_high_po_5p73 l=1.125

* trim gates, the selected one is the replica
Xtrim0 vdda vss trim_sel0 trim0 vss ref_leg_gate
Xtrim1 vdda vss trim_sel1 trim1 vss ref_leg_gate
Xtrim2 vdda vss trim_sel2 trim2 vss ref_leg_gate
Xtrim3 vdda vss trim_sel3 trim3 vss ref_leg_gate
Xtrim4 vdda vss trim_sel4 trim4 vss ref_leg_gate
Xtrim5 vdda vss trim_sel5 trim5 vss ref_leg_gate
Xtrim6 vdda vss trim_sel6 trim6 vss ref_leg_gate
Xtrim7 vdda vss trim_sel7 trim7 vss ref_leg_gate
Xtrim8 vdda vss trim_sel8 trim8 vss ref_leg_gate
Xtrim9 vdda vss trim_sel9 trim9 vss ref_leg_gate
Xtrim10 vdda vss trim_sel10 trim10 vss ref_leg_gate
Xtrim11 vdda vss trim_sel11 trim11 vss ref_leg_gate
Xtrim12 vdda vss trim_sel12 trim12 vss ref_leg_gate
Xtrim13 vdda vss trim_sel13 trim13 vss ref_leg_gate
Xtrim14 vdda vss trim_sel14 trim14 vss ref_leg_gate
Xtrim15 vdda vss trim_sel15 trim15 vss ref_leg_gate

* margin taps to sense
Xmargin0 vdda vss margin_sel0 sense low ref_leg_gate
Xmargin1 vdda vss margin_sel1 sense normal ref_leg_gate
Xmargin2 vdda vss margin_sel2 sense top ref_leg_gate

* sense load matched to com
* With the three margin gates, sense carries seventeen channels, as many as com.
Xdummy0 vdda vss vss sense vss ref_leg_gate
Xdummy1 vdda vss vss sense vss ref_leg_gate
Xdummy2 vdda vss vss sense vss ref_leg_gate
Xdummy3 vdda vss vss sense vss ref_leg_gate
Xdummy4 vdda vss vss sense vss ref_leg_gate
Xdummy5 vdda vss vss sense vss ref_leg_gate
Xdummy6 vdda vss vss sense vss ref_leg_gate
Xdummy7 vdda vss vss sense vss ref_leg_gate
Xdummy8 vdda vss vss sense vss ref_leg_gate
Xdummy9 vdda vss vss sense vss ref_leg_gate
Xdummy10 vdda vss vss sense vss ref_leg_gate
Xdummy11 vdda vss vss sense vss ref_leg_gate
Xdummy12 vdda vss vss sense vss ref_leg_gate
Xdummy13 vdda vss vss sense vss ref_leg_gate
* No load capacitor. Extracted, the string, the top net and the sense bus already give sense
* as much as com carries with the fuse pin's 0.2 pF behind the selected channel (within 3%),
* and a capacitor here would only add to sense.

* power-down clamp, the same device as the one on com in fuse_mux
XCLAMP sense apd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ref_leg
