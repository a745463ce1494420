* Stand-in core without a comparator
.subckt noofuse_core vdda vss com sense strobe cmp
X0 setp_b qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends noofuse_core
