* Stand-in mirror: 50 uA into each output with 1 MOhm (fuse) and 2 MOhm (reference) to ground,
* and a 2:1 divider on iref
Ifuse 0 out_fuse 50u
Rfuse_out out_fuse 0 {rfuse_out}
Vfuse out_fuse 0 0.3
Iref 0 out_ref 50u
Rref_out out_ref 0 {rref_out}
Vref out_ref 0 0.3
Vsupply supply 0 1.2
Rtop supply iref 10k
Rbottom iref 0 20k
