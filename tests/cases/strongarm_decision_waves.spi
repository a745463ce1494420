* Known comparator waveforms for the decision measurement. The strobe pin crosses 50% rising at
* 50.5, 250.5, 450.5 and 650.5 ns and falls 100 ns after each. A set output given a fall time t
* crosses 50% at t + 0.5 ns and is reset 3 ns after its strobe ends; a time of 1 s means never.
* cmp moves to cmp1 at 100 ns, cmp2 at 300 ns, cmp3 at 500 ns and cmp4 at 700 ns, each inside its
* strobe. strobes = 1, 2 or 4 leaves out the later strobes.
.param setn_fall1=62n setn_fall2=1 setp_fall1=1 setp_fall2=258n
.param setn_fall3=462n setn_fall4=1 setp_fall3=1 setp_fall4=660n
.param cmp0=0 cmp1=1.8 cmp2=0 cmp3=1.8 cmp4=0 strobes=4
.param second={1.8*min(1, strobes-1)} later={1.8*min(1, max(0, strobes-2))}

Vstrobe strobe 0 pwl(0 0 50n 0 51n 1.8 150n 1.8 151n 0 250n 0 251n {second} 350n {second} 351n 0
+ 450n 0 451n {later} 550n {later} 551n 0 650n 0 651n {later} 750n {later} 751n 0)
Vcmp cmp 0 pwl(0 {cmp0} 100n {cmp0} 101n {cmp1} 300n {cmp1} 301n {cmp2} 500n {cmp2} 501n {cmp3}
+ 700n {cmp3} 701n {cmp4})

.func ramp(start) {max(0, min(1, (time - start)/1n))}
.func held(fall, reset) {ramp(fall)*(1 - ramp(reset))}
.func pulled(fall1, fall2, fall3, fall4) {1.8*(1 - held(fall1, 153n) - held(fall2, 353n) - held(fall3, 553n) - held(fall4, 753n))}

.subckt fake_comparator ground
Bsetn setn_b ground V={pulled(setn_fall1, setn_fall2, setn_fall3, setn_fall4)}
Bsetp setp_b ground V={pulled(setp_fall1, setp_fall2, setp_fall3, setp_fall4)}
.ends
Xdut 0 fake_comparator

.control
tran 0.05n 800n
.endc
