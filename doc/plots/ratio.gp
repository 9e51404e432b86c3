# Ratio at the five corners and of the mismatch samples at tt
# gnuplot -c ratio.gp DATA_FOLDER OUTPUT.png

load ARG1.'/ratio_labels.gp'
set terminal pngcairo size 800,500 font "sans,10"
set output ARG2
data = ARG1.'/ratio.dat'

set title title
set ylabel "ratio f_{low} / f_{high}"
set y2label "change from tt (ppm)"
set format y "%.5f"
typical = real(tt)
set ytics nomirror
set y2tics
set xrange [0:17]
# the specification's 0.5 % either side of tt, so that every corner is in view
set yrange [typical * (1 - 6000e-6):typical * (1 + 6000e-6)]
set y2range [-6000:6000]
set xtics nomirror rotate by -30
set grid ytics
set key top right box opaque

plot data index 0 using 1:3:xticlabels(2) with points pointtype 7 pointsize 1.5 title "corners", \
     ''   index 1 using 1:3:xticlabels(2) with points pointtype 9 pointsize 1.5 title "mismatch samples at tt", \
     typical with lines dashtype 2 linecolor "gray40" title "tt", \
     typical * (1 + 5000e-6) with lines dashtype 3 linecolor "red" title "limit", \
     typical * (1 - 5000e-6) with lines dashtype 3 linecolor "red" notitle
