noofuse whole-circuit read of a 16-bit pattern

* pattern 0xB26A: 1.5 kOhm after an open fuse at bit 2 and after 10 kOhm at bits 7 and 14, 6 kOhm
* after 1 kOhm at bits 5 and 12
.param rintact_low=1k rintact_high=1.5k rblown_low=6k rblown_high=10k ropen=1meg
Rfuse0 fuse0 0 {rintact_low}
Rfuse1 fuse1 0 {ropen}
Rfuse2 fuse2 0 {rintact_high}
Rfuse3 fuse3 0 {rblown_low}
Rfuse4 fuse4 0 {rintact_low}
Rfuse5 fuse5 0 {rblown_low}
Rfuse6 fuse6 0 {rblown_high}
Rfuse7 fuse7 0 {rintact_high}
Rfuse8 fuse8 0 {rintact_high}
Rfuse9 fuse9 0 {rblown_high}
Rfuse10 fuse10 0 {rintact_low}
Rfuse11 fuse11 0 {rintact_low}
Rfuse12 fuse12 0 {rblown_low}
Rfuse13 fuse13 0 {rblown_high}
Rfuse14 fuse14 0 {rintact_high}
Rfuse15 fuse15 0 {rblown_low}
Rcal cal 0 2932

* pins: reset, then pd released at 400 ns, normal margin, nominal trim 0111
Vclk clk_src 0 pulse(0 {vccd} 50n 1n 1n 49n 100n)
Vrst rst_n_src 0 pwl(0 0 200n 0 201n {vccd})
Vpd pd_src 0 pwl(0 {vccd} 400n {vccd} 401n 0)
Vmargin1 margin1_src 0 0
Vmargin0 margin0_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 {vccd}
Vtrim1 trim1_src 0 {vccd}
Vtrim0 trim0_src 0 {vccd}

.include benches/read_fixture.spi

.control
set num_threads=1
save vdda#branch vccd pd_pin strobe done_out xcore.top
+ word15_out word14_out word13_out word12_out word11_out word10_out word9_out word8_out
+ word7_out word6_out word5_out word4_out word3_out word2_out word1_out word0_out
+ xcore.com xcore.sense cmp apd
+ @rfuse0[i] @rfuse1[i] @rfuse2[i] @rfuse3[i] @rfuse4[i] @rfuse5[i] @rfuse6[i] @rfuse7[i]
+ @rfuse8[i] @rfuse9[i] @rfuse10[i] @rfuse11[i] @rfuse12[i] @rfuse13[i] @rfuse14[i] @rfuse15[i]
* The step limit is 2 ns rather than the 0.5 ns print step, which ngspice would take as the
* limit. Truncation error still sets the step on every edge, and at fs_hot the figures moved by
* at most 0.2 ns and 1% in half the time.
tran 0.5n 6.6u 0 2n
compose expected values 1 0 1 1 0 0 1 0 0 1 1 0 1 0 1 0
.endc

.include benches/lib/read_measure.spi

* comparator inputs and sequencer lines for the datasheet plot, written into the run folder
.control
set wr_vecnames
set wr_singlescale
wrdata read_waves.txt v(xcore.com) v(xcore.sense) v(strobe) v(cmp) v(apd) v(done_out)
.endc

.end
