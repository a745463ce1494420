* Stand-in comparator outputs for the strobe decision: each set output falls at its own time and
* cmp moves at another. The deck sets setp_fall, setn_fall, cmp_start, cmp_end and cmp_move; a time
* past the 102 ns capture point means never.
Vsetp setp_b 0 pwl(0 1.8 {setp_fall} 1.8 {setp_fall+1n} 0)
Vsetn setn_b 0 pwl(0 1.8 {setn_fall} 1.8 {setn_fall+1n} 0)
Vcmp cmp 0 pwl(0 {cmp_start} {cmp_move} {cmp_start} {cmp_move+1n} {cmp_end})
Rload cmp 0 100k
