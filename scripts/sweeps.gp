# Plots of make sweeps; gnuplot -e "build='...'; doc='...'" scripts/sweeps.gp

set terminal pngcairo size 640,420 font "sans,10" noenhanced
set grid
set key top left
titles = system("cat ".build."/titles.txt")
note = "model/badgiro.va fitted at each corner, make sweeps"

# FREQUENCY AGAINST CODE
set output doc."/frequency_code.png"
set xlabel "trim code"
set ylabel "frequency at 27 C, 1.8 V (Hz)"
set xrange [0:63]
set arrow 1 from graph 0, first 10 to graph 1, first 10 nohead dt 3 lc rgb "gray40"
set label 1 note at graph 0.98, graph 0.04 right tc rgb "gray40"
plot for [i=0:words(titles)-1] build."/plot_code.dat" index i using 1:2 with linespoints pt 7 ps 0.4 lw 2 title word(titles, i+1)

# FREQUENCY AGAINST TEMPERATURE
set output doc."/frequency_temperature.png"
set xlabel "temperature (C)"
set ylabel "frequency at the trimmed code, 1.8 V (Hz)"
set xrange [0:70]
set yrange [8:12]
plot for [i=0:words(titles)-1] build."/plot_temp.dat" index i using 1:2 with linespoints pt 7 ps 0.6 lw 2 title word(titles, i+1)

# FREQUENCY AGAINST SUPPLY
set output doc."/frequency_supply.png"
set xlabel "supply (V)"
set ylabel "frequency at the trimmed code, 27 C (Hz)"
set xrange [1.62:1.98]
set autoscale y
set key top right
plot for [i=0:words(titles)-1] build."/plot_supply.dat" index i using 1:2 with linespoints pt 7 ps 0.6 lw 2 title word(titles, i+1)
