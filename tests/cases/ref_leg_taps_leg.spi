* Stand-in leg: 50 uA down a three-resistor string, margin selects at 1.8 V, low tap selected
Vccd vccd 0 1.8
Vmargin0 margin0 0 1.8
Vmargin1 margin1 0 0
Vmargin2 margin2 0 0
Itop 0 top 50u
Rupper top normal {r_upper}
Rlower normal low {r_lower}
Rbase low 0 {r_base}
