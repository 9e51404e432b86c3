# Period-by-period frequency deviation under the vdiv ripple, both modes at tt
# gnuplot -c spur.gp DATA_FOLDER OUTPUT.png

load ARG1.'/spur_labels.gp'
set terminal pngcairo size 800,500 font "sans,10"
set output ARG2
data = ARG1.'/spur.dat'

set title title
set xlabel "time (ns)"
set ylabel "frequency less its fitted offset and slope (kHz)"
set grid
set xrange [60:262]
set key top right box opaque

plot data index 0 using 1:2 with points pointtype 7 pointsize 0.3 linecolor 1 title key_low, \
     ''   index 0 using 1:3 with lines linewidth 2 linecolor 1 notitle, \
     ''   index 1 using 1:2 with points pointtype 7 pointsize 0.3 linecolor 2 title key_high, \
     ''   index 1 using 1:3 with lines linewidth 2 linecolor 2 notitle
