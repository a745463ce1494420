* noofuse analog core: bias mirror, fuse mux, reference leg and comparator

.subckt noofuse_core vdda vss iref apd strobe discharge
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ margin_sel0 margin_sel1 margin_sel2
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal cmp

Xmirror vdda vss iref apd com top sccm_mirror

Xmux vdda vss apd discharge
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 fuse6 fuse7 fuse8 fuse9 fuse10 fuse11 fuse12 fuse13 fuse14 fuse15
+ cal com fuse_mux

Xreference vdda vss apd top margin_sel0 margin_sel1 margin_sel2
+ trim_sel0 trim_sel1 trim_sel2 trim_sel3 trim_sel4 trim_sel5 trim_sel6 trim_sel7
+ trim_sel8 trim_sel9 trim_sel10 trim_sel11 trim_sel12 trim_sel13 trim_sel14 trim_sel15
+ sense ref_leg

Xcomparator vdda vss com sense strobe cmp strongarm

.ends noofuse_core
