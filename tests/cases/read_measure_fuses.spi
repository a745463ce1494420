* Known fuse currents for the read measurement, on 1 kOhm fuses: each fuse steps to
* (fuse_level + spikeK)/1k when its select arrives (bit 0 at release, bit k 100 ns before its
* strobe), falls linearly to fuse_level/1k over 2 ns and drops to 0 when its strobe ends. The
* charge above the read current is spikeK times 1 pC per volt. Include this before the waves.
.control
save all @rfuse0[i] @rfuse1[i] @rfuse2[i] @rfuse3[i] @rfuse4[i] @rfuse5[i] @rfuse6[i] @rfuse7[i] @rfuse8[i] @rfuse9[i] @rfuse10[i] @rfuse11[i] @rfuse12[i] @rfuse13[i] @rfuse14[i] @rfuse15[i]
.endc
Vfuse0 fuse0 0 pwl(0 0 401n 0 {401n+10p} {fuse_level+spike0} {401n+2n} {fuse_level} 1800n {fuse_level} {1800n+1n} 0)
Rfuse0 fuse0 0 1k
Vfuse1 fuse1 0 pwl(0 0 1800n 0 {1800n+10p} {fuse_level+spike1} {1800n+2n} {fuse_level} 2000n {fuse_level} {2000n+1n} 0)
Rfuse1 fuse1 0 1k
Vfuse2 fuse2 0 pwl(0 0 2000n 0 {2000n+10p} {fuse_level+spike2} {2000n+2n} {fuse_level} 2200n {fuse_level} {2200n+1n} 0)
Rfuse2 fuse2 0 1k
Vfuse3 fuse3 0 pwl(0 0 2200n 0 {2200n+10p} {fuse_level+spike3} {2200n+2n} {fuse_level} 2400n {fuse_level} {2400n+1n} 0)
Rfuse3 fuse3 0 1k
Vfuse4 fuse4 0 pwl(0 0 2400n 0 {2400n+10p} {fuse_level+spike4} {2400n+2n} {fuse_level} 2600n {fuse_level} {2600n+1n} 0)
Rfuse4 fuse4 0 1k
Vfuse5 fuse5 0 pwl(0 0 2600n 0 {2600n+10p} {fuse_level+spike5} {2600n+2n} {fuse_level} 2800n {fuse_level} {2800n+1n} 0)
Rfuse5 fuse5 0 1k
Vfuse6 fuse6 0 pwl(0 0 2800n 0 {2800n+10p} {fuse_level+spike6} {2800n+2n} {fuse_level} 3000n {fuse_level} {3000n+1n} 0)
Rfuse6 fuse6 0 1k
Vfuse7 fuse7 0 pwl(0 0 3000n 0 {3000n+10p} {fuse_level+spike7} {3000n+2n} {fuse_level} 3200n {fuse_level} {3200n+1n} 0)
Rfuse7 fuse7 0 1k
Vfuse8 fuse8 0 pwl(0 0 3200n 0 {3200n+10p} {fuse_level+spike8} {3200n+2n} {fuse_level} 3400n {fuse_level} {3400n+1n} 0)
Rfuse8 fuse8 0 1k
Vfuse9 fuse9 0 pwl(0 0 3400n 0 {3400n+10p} {fuse_level+spike9} {3400n+2n} {fuse_level} 3600n {fuse_level} {3600n+1n} 0)
Rfuse9 fuse9 0 1k
Vfuse10 fuse10 0 pwl(0 0 3600n 0 {3600n+10p} {fuse_level+spike10} {3600n+2n} {fuse_level} 3800n {fuse_level} {3800n+1n} 0)
Rfuse10 fuse10 0 1k
Vfuse11 fuse11 0 pwl(0 0 3800n 0 {3800n+10p} {fuse_level+spike11} {3800n+2n} {fuse_level} 4000n {fuse_level} {4000n+1n} 0)
Rfuse11 fuse11 0 1k
Vfuse12 fuse12 0 pwl(0 0 4000n 0 {4000n+10p} {fuse_level+spike12} {4000n+2n} {fuse_level} 4200n {fuse_level} {4200n+1n} 0)
Rfuse12 fuse12 0 1k
Vfuse13 fuse13 0 pwl(0 0 4200n 0 {4200n+10p} {fuse_level+spike13} {4200n+2n} {fuse_level} 4400n {fuse_level} {4400n+1n} 0)
Rfuse13 fuse13 0 1k
Vfuse14 fuse14 0 pwl(0 0 4400n 0 {4400n+10p} {fuse_level+spike14} {4400n+2n} {fuse_level} 4600n {fuse_level} {4600n+1n} 0)
Rfuse14 fuse14 0 1k
Vfuse15 fuse15 0 pwl(0 0 4600n 0 {4600n+10p} {fuse_level+spike15} {4600n+2n} {fuse_level} 4800n {fuse_level} {4800n+1n} 0)
Rfuse15 fuse15 0 1k
