* Known comparator waveforms for the decision measurement. The strobe pin crosses 50% rising at
* 50.5 ns and 250.5 ns and falling at 150.5 ns and 350.5 ns. A set output given a fall time t
* crosses 50% at t + 0.5 ns and is reset 3 ns after its strobe ends; a time of 1 s means never.
* cmp moves to cmp1 at 100 ns and to cmp2 at 300 ns, both inside their strobes.
.param setn_fall1=62n setn_fall2=1 setp_fall1=1 setp_fall2=258n
.param cmp0=0 cmp1=1.8 cmp2=0 strobes=2

Vstrobe strobe 0 pwl(0 0 50n 0 51n 1.8 150n 1.8 151n 0 250n 0 251n {1.8*(strobes-1)}
+ 350n {1.8*(strobes-1)} 351n 0)
Vcmp cmp 0 pwl(0 {cmp0} 100n {cmp0} 101n {cmp1} 300n {cmp1} 301n {cmp2})

.func ramp(start) {max(0, min(1, (time - start)/1n))}
.func pulled(fall1, fall2) {1.8*(1 - ramp(fall1)*(1 - ramp(153n)) - ramp(fall2)*(1 - ramp(353n)))}

.subckt fake_comparator ground
Bsetn setn_b ground V={pulled(setn_fall1, setn_fall2)}
Bsetp setp_b ground V={pulled(setp_fall1, setp_fall2)}
.ends
Xdut 0 fake_comparator

.control
tran 0.05n 400n
.endc
