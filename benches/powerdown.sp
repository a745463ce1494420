noofuse power-down current with the clock stopped mid-read

Rfuse0 fuse0 0 1k
Rfuse1 fuse1 0 10k
Rfuse2 fuse2 0 1.5k
Rfuse3 fuse3 0 6k
Rfuse4 fuse4 0 1k
Rfuse5 fuse5 0 6k
Rfuse6 fuse6 0 10k
Rfuse7 fuse7 0 1.5k
Rfuse8 fuse8 0 1.5k
Rfuse9 fuse9 0 10k
Rfuse10 fuse10 0 1k
Rfuse11 fuse11 0 1k
Rfuse12 fuse12 0 6k
Rfuse13 fuse13 0 10k
Rfuse14 fuse14 0 1.5k
Rfuse15 fuse15 0 6k
Rcal cal 0 2932

* read started at 400 ns, pd raised at 2.52 us during bit 3's strobe, clock held low from 2.55 us
Vclk_free clk_free 0 pulse(0 {vccd} 50n 1n 1n 49n 100n)
Bclk clk_src 0 v = time < 2.55u ? v(clk_free) : 0
Vrst rst_n_src 0 pwl(0 0 200n 0 201n {vccd})
Vpd pd_src 0 pwl(0 {vccd} 400n {vccd} 401n 0 2.52u 0 2.521u {vccd})
Vmargin1 margin1_src 0 0
Vmargin0 margin0_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 {vccd}
Vtrim1 trim1_src 0 {vccd}
Vtrim0 trim0_src 0 {vccd}

.include benches/read_fixture.spi

.control
set num_threads=1
save vdda#branch
* Once the clock stops the core is quiet, so the step may grow to 10 ns.
tran 1n 8u 0 10n
.endc

.include benches/lib/powerdown_measure.spi

.end
