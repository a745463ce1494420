# Mirror output currents against the held output voltage

set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output png
set title "noofuse mirror output currents, each output swept with the other held at 0.3 V"
set xlabel "swept output voltage (V)"
set ylabel "output current (uA)"
set xrange [0:0.6]
set grid
set key inside bottom center horizontal maxrows 2 width 1 box opaque
set offsets 0, 0, 0, 1.2
set bmargin 7.5
set label 1 netlist at screen 0.01, 0.09 font ",8"
set label 2 run at screen 0.01, 0.055 font ",8"
set label 3 commit at screen 0.01, 0.02 font ",8"

plot data using 1:2 with lines lw 2 lc 1 title "tt fuse leg", \
     data using 1:3 every 5 with points pt 6 ps 1.2 lc 1 title "tt reference leg", \
     data using 1:4 with lines lw 2 lc 2 title "slow fuse leg", \
     data using 1:5 every 5 with points pt 6 ps 1.2 lc 2 title "slow reference leg", \
     data using 1:6 with lines lw 2 lc 7 title "fast fuse leg", \
     data using 1:7 every 5 with points pt 6 ps 1.2 lc 7 title "fast reference leg"
