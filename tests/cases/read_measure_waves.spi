* Known waveforms for the read measurement: release at 400.5 ns, done at 5350.5 ns, strobes from
* 1700.5 ns every 200 ns, 125 uA during the read and 0.5 uA after, reference leg from 0.297 V to
* 0.300 V, and the word given by the parameters bit15 .. bit0 (0 or 1).
Vvccd vccd 0 1.8
Vpd pd_pin 0 pwl(0 1.8 400n 1.8 401n 0)
Vdone done_out 0 pwl(0 0 {done_at} 0 {done_at + 1n} 1.8)
Vstrobe strobe 0 pulse(0 1.8 1700n 1n 1n 99n 200n)
Vdda vdda 0 1.8
Iload vdda 0 pwl(0 10u 400n 10u 401n 125u 5350n 125u 5351n 0.5u)
.subckt fake_top
Vtop top 0 pwl(0 0 1000n {top_start} 2000n {top_start} 2100n {top_end})
.ends
Xcore fake_top
Vword15 word15_out 0 {1.8*bit15}
Vword14 word14_out 0 {1.8*bit14}
Vword13 word13_out 0 {1.8*bit13}
Vword12 word12_out 0 {1.8*bit12}
Vword11 word11_out 0 {1.8*bit11}
Vword10 word10_out 0 {1.8*bit10}
Vword9 word9_out 0 {1.8*bit9}
Vword8 word8_out 0 {1.8*bit8}
Vword7 word7_out 0 {1.8*bit7}
Vword6 word6_out 0 {1.8*bit6}
Vword5 word5_out 0 {1.8*bit5}
Vword4 word4_out 0 {1.8*bit4}
Vword3 word3_out 0 {1.8*bit3}
Vword2 word2_out 0 {1.8*bit2}
Vword1 word1_out 0 {1.8*bit1}
Vword0 word0_out 0 {1.8*bit0}
.control
set num_threads=1
tran 1n 6.6u
compose expected values 1 0 1 1 0 0 1 0 0 1 1 0 1 0 1 0
.endc
