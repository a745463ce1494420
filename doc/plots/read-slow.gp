# Whole read at the slow corner, comparator inputs over the sequencer lines

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output png
set multiplot title "noofuse read of pattern 0xB26A at the slow corner"
set lmargin at screen 0.10
set rmargin at screen 0.83
set grid
set key outside right top samplen 2
set autoscale xfix

# comparator inputs
set tmargin at screen 0.91
set bmargin at screen 0.57
set ylabel "V"
set yrange [-0.05:0.8]
set format x ""
set label 4 clipped at graph 0.02, graph 0.88 font ",8"
plot data using 1:2 with lines lw 1.5 lc 1 title "com", \
     data using 1:3 with lines lw 1.5 lc 7 title "sense"

# strobe and decision
set tmargin at screen 0.55
set bmargin at screen 0.41
unset label 4
set yrange [-0.2:2]
set ytics 0, 1
plot data using 1:4 with lines lc 2 title "strobe", \
     data using 1:5 with lines lc 4 title "cmp"

# power-down and done
set tmargin at screen 0.39
set bmargin at screen 0.25
set format x "%g"
set xlabel "time (us)" offset 0, 0.3
set label 1 netlist at screen 0.01, 0.09 font ",8"
set label 2 run at screen 0.01, 0.055 font ",8"
set label 3 commit at screen 0.01, 0.02 font ",8"
plot data using 1:6 with lines lc 3 title "apd", \
     data using 1:7 with lines lc 8 title "done"
unset multiplot
