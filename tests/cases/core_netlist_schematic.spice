* Stand-in for the schematic core, with the comparator as a subcircuit
.subckt strongarm vdda vss inp inn strobe cmp
X0 setp_b qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends strongarm
.subckt noofuse_core vdda vss com sense strobe cmp
Xcomparator vdda vss com sense strobe cmp strongarm
.ends noofuse_core
