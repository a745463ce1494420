* Known levels for the history measure: strobes from 1700.5 ns every 200 ns, bits 1 0 1 1 0 0 0 1
* decided by the set outputs within each strobe, com at 0.2 + 0.01*k V ahead of strobe k and sense
* at 0.25 V. The set outputs are high whenever strobe is low.
Vvccd vccd 0 1.8
Vstrobe strobe 0 pulse(0 1.8 1700n 1n 1n 99n 200n)
Vcmp cmp 0 pwl(0n 0 1711n 0 1712n 1.8 1911n 1.8 1912n 0 2111n 0 2112n 1.8 2311n 1.8 2312n 1.8 2511n 1.8 2512n 0 2711n 0 2712n 0 2911n 0 2912n 0 3111n 0 3112n 1.8)
.subckt fake_comparator
Vsetp setp_b 0 pwl(0n 1.8 1910n 1.8 1911n 0 2002n 0 2003n 1.8 2510n 1.8 2511n 0 2602n 0 2603n 1.8 2710n 1.8 2711n 0 2802n 0 2803n 1.8 2910n 1.8 2911n 0 3002n 0 3003n 1.8)
Vsetn setn_b 0 pwl(0n 1.8 1710n 1.8 1711n 0 1802n 0 1803n 1.8 2110n 1.8 2111n 0 2202n 0 2203n 1.8 2310n 1.8 2311n 0 2402n 0 2403n 1.8 3110n 1.8 3111n 0 3202n 0 3203n 1.8)
.ends
.subckt fake_core
Vcom com 0 pwl(0n 0.2 1650n 0.2 1651n 0.2 1850n 0.2 1851n 0.21 2050n 0.21 2051n 0.22 2250n 0.22 2251n 0.23 2450n 0.23 2451n 0.24 2650n 0.24 2651n 0.25 2850n 0.25 2851n 0.26 3050n 0.26 3051n 0.27)
Vsense sense 0 0.25
Xcomparator fake_comparator
.ends
Xcore fake_core
.control
set num_threads=1
tran 1n 3.3u
.endc
