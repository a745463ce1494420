# Trimmed normal thresholds of the model parts at each corner, from model/record.tcl

set terminal pngcairo size 640,400 font ",9"
set output output
set datafile separator ","
set title sprintf("Trimmed normal threshold of %d model parts a corner (figures from the model)\n%s", parts, run) noenhanced font ",8"
set xlabel "error from 3 kOhm (%)"
set ylabel "parts per 0.25% bin"
set grid
set yrange [0:*]
set key inside right top noenhanced
set style fill transparent solid 0.3

width = 0.25
bin(x) = width * floor(x / width) + width / 2

# parts that the trim could not bracket have no figure and are left out of the histogram
plot for [i=1:words(corners)] data skip 1 using (strcol(1) eq word(corners, i) ? bin($4) : NaN):(1) \
       smooth frequency with steps linecolor i linewidth 1.5 title word(corners, i)
