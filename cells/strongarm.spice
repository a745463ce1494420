* strongarm: PMOS-input StrongARM latch with NAND SR latch, cmp = 1 when inp > inn

.subckt strongarm vdda vss inp inn strobe cmp

* input networks
* Equal series resistors and local MIM capacitors on both inputs. The kick at the
* strobe lands on the local capacitor and sees the same 10 kOhm and 0.5 pF on every
* channel, whether the source is a fuse pin or the calibration pad, so it no longer
* depends on the load behind com or sense. RC is 5 ns against the 100 ns settle cycle.
XRP inp gp vss sky130_fd_pr__res_high_po_0p69 l=20
XRN inn gn vss sky130_fd_pr__res_high_po_0p69 l=20
XCP vss gp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCN vss gn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* strobe inverter
* drives the tail gate and the four reset switches
XSIP strobe_b strobe vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIN strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* Narrow and long on purpose, so it limits the current to a few uA. The pair then
* runs near 0.25 V of overdrive instead of 1 V, and its gain ahead of the latch
* cuts the latch mismatch and the offset drift over supply and temperature by
* more than half. 0.6 um wide rather than 0.5, which buys back 1 ns at slow for
* the larger pair at no cost in offset.
XT tail strobe_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* input pair, each half of a cross-coupled quad
* 18 um2 a side, since lvt pfets match at 10.9 mV um against 5.9 for pfet_01v8 and
* the pair's mismatch was most of the offset. lvt leaves the pair on with com at
* 0.6 V and vdda at 1.62 V at slow and cold, where pfet_01v8 starves the tail.
XI1A dp gp tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI1B dp gp tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI2A dn gn tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI2B dn gn tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pmos
* lvt, because four devices stack between the rails at 1.62 V
XLP1A outp outn dp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1B outp outn dp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2A outn outp dn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2B outn outp dn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled nmos
XLN1A outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1B outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2A outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2B outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss while strobe is low
* The pair drains are reset too, so no charge from the last decision is left.
* 0.5 um long, because at 0.15 um their leakage at fast and 85 C, and its mismatch,
* moved the offset by up to 6 mV away from the trim point.
XRS1 outp strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS2 outn strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS3 dp strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS4 dn strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* one each, so both latch outputs carry the same load
XOP1 setp_b outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON1 setp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP2 setn_b outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON2 setn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* Its pfets and the driver's are 0.5 um long, because at 0.15 um the off ones
* leak 75 nA at fast in power-down.
* The inn side charges faster when inp is higher, so its output sets q.
XQP1 q setn_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQP2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN1 q setn_b q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2 q1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP1 qb setp_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN1 qb setp_b qb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN2 qb1 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
XDP cmp qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.9 ps=3.9
XDN cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends strongarm
