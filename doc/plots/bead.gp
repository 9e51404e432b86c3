# Ratio change against bead inductance, model and the bead bench's 3 pH point
# gnuplot -c bead.gp DATA_FOLDER OUTPUT.png

load ARG1.'/bead_labels.gp'
set terminal pngcairo size 800,500 font "sans,10"
set output ARG2
data = ARG1.'/bead.dat'

set multiplot layout 1,2 title title
set xlabel "bead on L1, L2 and M (pH)"
set logscale x
set format x "%g"
set grid
set key below vertical maxrows 2

# response
set ylabel "|ratio change| (ppm)"
set logscale y
set format y "%g"
plot data index 0 using 1:(abs($2)) with linespoints pointtype 7 linecolor 1 title key_model, \
     data index 1 using 1:2:3:4 with yerrorbars pointtype 5 pointsize 1.2 linecolor 7 title key_bench

# Change per pH shows the bend that the log-log plot hides. The limits at 3 pH are the row's
# 565 to 685 ppm.
set ylabel "|ratio change| per pH (ppm/pH)"
unset logscale y
set yrange [0:*]
plot data index 0 using 1:(abs($2) / $1) with linespoints pointtype 7 linecolor 1 title key_model, \
     data index 1 using 1:($2 / $1):($3 / $1):($4 / $1) with yerrorbars pointtype 5 pointsize 1.2 linecolor 7 \
         title "limits 565 to 685 ppm at 3 pH"
unset multiplot
