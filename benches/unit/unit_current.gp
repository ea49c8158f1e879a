set terminal pngcairo size 640,420 font "sans,10"
set output image
set logscale y
set format y "%g"
set xrange [1.2:1.8]
set yrange [0.05:40]
set xlabel "VG (V)"
set ylabel "unit current (pA)"
set grid
set key top left
set arrow from 1.45, graph 0 to 1.45, graph 1 nohead dt 3 lc rgb "gray40"
set label "VG = 1.45 V" at 1.46, 0.08 tc rgb "gray40"
plot data using 1:2 with lines lw 2 title "0 C", \
     data using 1:3 with lines lw 2 dt 4 title "27 C", \
     data using 1:4 with lines lw 2 title "70 C", \
     data using 1:5 with lines dt 2 lc rgb "black" title "GIDL alone, any temperature"
