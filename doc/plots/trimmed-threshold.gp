# Trimmed normal threshold error of each mismatch sample, one series a corner

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output png
set title "noofuse normal threshold error from 3 kOhm after trim, one point a mismatch sample"
set xlabel "mismatch sample"
set ylabel "threshold error (%)"
set yrange [*<-25:30<*]
set autoscale xfix
set offsets 0.5, 0.5, 0, 0
set grid ytics
set key inside top center horizontal box opaque samplen 2
set xtics step
set bmargin 7.5
set label 1 netlist at screen 0.01, 0.09 font ",8"
set label 2 run at screen 0.01, 0.055 font ",8"
set label 3 commit at screen 0.01, 0.02 font ",8"

set arrow 1 from graph 0, first 20 to graph 1, first 20 nohead lw 2 lc rgb "#c00000"
set arrow 2 from graph 0, first -20 to graph 1, first -20 nohead lw 2 lc rgb "#c00000"
set arrow 3 from graph 0, first 10 to graph 1, first 10 nohead lw 1.5 dt 2 lc rgb "#e07000"
set arrow 4 from graph 0, first -10 to graph 1, first -10 nohead lw 1.5 dt 2 lc rgb "#e07000"

count = words(corners)
plot for [index = 1:count] data index (index - 1) using 1:2 with points pt (index + 5) ps 1 \
       lc index title word(corners, index), \
     NaN with lines lw 2 lc rgb "#c00000" title "limit, 20%", \
     NaN with lines lw 1.5 dt 2 lc rgb "#e07000" title "stretch, 10%"
