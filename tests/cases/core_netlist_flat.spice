* Stand-in for the flat extraction of the drawn core
.subckt noofuse_core vdda vss com sense strobe cmp
X0 xcomparator_setp_b xcomparator_qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 xcomparator_q xcomparator_setn_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 xcomparator_qb1 xcomparator_q1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends noofuse_core
