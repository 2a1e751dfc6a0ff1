# ------------------------------------------------------------------------------
# ind_q10_q.gp  --  Q of the inductor model against frequency
# ------------------------------------------------------------------------------
# gnuplot -e "data='build/ind_q10/ind_q10_q.dat'" doc/plots/ind_q10_q.gp

set terminal pngcairo size 720,440 font "DejaVu Sans,10"
set grid
set key top right
set object 1 rect from 5.725, graph 0 to 5.925, graph 1 fc rgb "#e8e8e8" behind

set output 'doc/plots/ind_q10_q.png'
set title 'Q of ind_q10 (l = 1.8 nH, minus and vss grounded)' noenhanced
set xlabel 'frequency (GHz)'
set ylabel 'Q'
set xrange [0:20]
set yrange [0:20]
plot data skip 1 using ($1/1e9):2 with lines lw 2 title 'spiral-like loss', \
     '' skip 1 using ($1/1e9):3 with lines lw 2 dt 2 title 'fixed series R (first release)'
