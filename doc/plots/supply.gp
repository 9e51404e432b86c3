# Frequency change and ratio over supply, three corners
# gnuplot -c supply.gp DATA_FOLDER OUTPUT.png

load ARG1.'/supply_labels.gp'
set terminal pngcairo size 800,500 font "sans,10"
set output ARG2
data = ARG1.'/supply.dat'

set multiplot layout 1,2 title title
set xlabel "vdd = vdiv (V)"
set xrange [1.60:2.00]
set xtics 1.62, 0.18, 1.98
set format x "%.2f"
set grid
set key below horizontal maxcols 3

set ylabel "frequency change from 1.80 V (ppm)"
plot data index 0 using 1:4 with linespoints linecolor 1 pointtype 7 title key_tt.' low', \
     ''   index 0 using 1:5 with linespoints linecolor 1 pointtype 5 dashtype 2 title key_tt.' high', \
     ''   index 1 using 1:4 with linespoints linecolor 2 pointtype 7 title key_ss_cold.' low', \
     ''   index 1 using 1:5 with linespoints linecolor 2 pointtype 5 dashtype 2 title key_ss_cold.' high', \
     ''   index 2 using 1:4 with linespoints linecolor 3 pointtype 7 title key_ss_hot.' low', \
     ''   index 2 using 1:5 with linespoints linecolor 3 pointtype 5 dashtype 2 title key_ss_hot.' high'

set ylabel "ratio f_{low} / f_{high}"
set format y "%.4f"
plot data index 0 using 1:6 with linespoints linecolor 1 pointtype 7 title key_tt, \
     ''   index 1 using 1:6 with linespoints linecolor 2 pointtype 7 title key_ss_cold, \
     ''   index 2 using 1:6 with linespoints linecolor 3 pointtype 7 title key_ss_hot
unset multiplot
