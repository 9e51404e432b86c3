# Start-up envelope of both modes from en
# gnuplot -c startup.gp DATA_FOLDER OUTPUT.png

load ARG1.'/startup_labels.gp'
set terminal pngcairo size 800,500 font "sans,10"
set output ARG2

set title title
set xlabel "time from en (ns)"
set ylabel "differential tank peak (mV)"
set logscale y
set format y "%g"
set xrange [0:60]
set yrange [0.1:1000]
set grid
set key bottom right box opaque

plot ARG1.'/startup.dat' index 0 using 1:2 with lines linewidth 2 title key_low, \
     ''                  index 1 using 1:2 with lines linewidth 2 title key_high, \
     300 with lines dashtype 2 linecolor "gray40" title "300 mV"
