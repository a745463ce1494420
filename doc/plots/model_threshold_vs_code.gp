# Nominal model thresholds against trim code at each corner, from model/record.tcl

set terminal pngcairo size 640,400 font ",9"
set output output
set datafile separator ","
set title sprintf("Model thresholds against trim code, nominal part, margins mapped (figures from the model)\n%s", run) noenhanced font ",8"
set xlabel "trim code"
set ylabel "threshold (Ohm)"
set logscale y
set yrange [400:20000]
set ytics ("500" 500, "1k" 1000, "1.5k" 1500, "2k" 2000, "3k" 3000, "4k" 4000, "6k" 6000, "8k" 8000)
set xrange [-0.5:15.5]
set xtics 1
set grid ytics
set key inside left top maxrows 4 samplen 2 font ",8" noenhanced
set arrow from graph 0, first 1500 to graph 1, first 1500 nohead dashtype 3 linecolor "gray"
set arrow from graph 0, first 3000 to graph 1, first 3000 nohead dashtype 3 linecolor "gray"
set arrow from graph 0, first 6000 to graph 1, first 6000 nohead dashtype 3 linecolor "gray"

# margin taps at the code the sequencer maps from the trim code
plot for [i=1:words(corners)] data skip 1 using 2:(strcol(1) eq word(corners, i) ? $6 : NaN) \
       with linespoints linecolor i pointtype 1 dashtype 1 title word(corners, i)." low", \
     for [i=1:words(corners)] data skip 1 using 2:(strcol(1) eq word(corners, i) ? $3 : NaN) \
       with linespoints linecolor i pointtype 2 dashtype 1 title word(corners, i)." normal", \
     for [i=1:words(corners)] data skip 1 using 2:(strcol(1) eq word(corners, i) ? $11 : NaN) \
       with linespoints linecolor i pointtype 4 dashtype 1 title word(corners, i)." high"
