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

* estimated wire loads
* com runs past all seventeen mux channels to the mirror and comparator
Cwire_com com vss 60f
* sense is routed beside com to the comparator
Cwire_sense sense vss 60f
Cwire_top top vss 20f
Cwire_cal cal vss 15f
Cwire_fuse0 fuse0 vss 15f
Cwire_fuse1 fuse1 vss 15f
Cwire_fuse2 fuse2 vss 15f
Cwire_fuse3 fuse3 vss 15f
Cwire_fuse4 fuse4 vss 15f
Cwire_fuse5 fuse5 vss 15f
Cwire_fuse6 fuse6 vss 15f
Cwire_fuse7 fuse7 vss 15f
Cwire_fuse8 fuse8 vss 15f
Cwire_fuse9 fuse9 vss 15f
Cwire_fuse10 fuse10 vss 15f
Cwire_fuse11 fuse11 vss 15f
Cwire_fuse12 fuse12 vss 15f
Cwire_fuse13 fuse13 vss 15f
Cwire_fuse14 fuse14 vss 15f
Cwire_fuse15 fuse15 vss 15f

.ends noofuse_core
