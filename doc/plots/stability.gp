# ------------------------------------------------------------------------------
# stability.gp  --  Rollett K and |delta| at tt and ff_cold
# ------------------------------------------------------------------------------
# Run by `make stability_plot` on the tables of scripts/stability_curve.tcl.
# gnuplot -e "tt='build/plots/stability_tt.dat'; ff_cold='build/plots/stability_ff_cold.dat'" doc/plots/stability.gp

if (!exists("tt") || !exists("ff_cold")) { exit error "stability.gp needs tt and ff_cold" }

set terminal pngcairo noenhanced size 720,440 font "DejaVu Sans,10"
set output 'doc/plots/stability.png'
set title 'Rollett K and |delta| at tt and ff_cold (extracted core)'
set label 1 'signoff sim signoff/lna.toml rf --corner tt, --corner ff_cold' at screen 0.01, 0.02 font ",8"
set bmargin 4
set grid xtics mxtics ytics
set key top right
set object 1 rect from 5.725, graph 0 to 5.925, graph 1 fc rgb "#d0d0d0" fs solid noborder behind

# axes
set xlabel 'frequency (GHz)'
set logscale x
set xrange [0.1:20]
set ylabel 'K'
set logscale y
set yrange [0.5:1e5]
set format y '%g'
set y2label '|delta|'
set y2range [0:1.2]
set y2tics 0.2
set ytics nomirror

# K = 1 limit
set arrow 1 from 0.1, 1 to 20, 1 nohead lw 2 dt 2 lc rgb "#c00000"
set label 2 'K = 1' at 0.12, 1.3 tc rgb "#c00000"

plot tt      using 1:2 axes x1y1 with lines lw 2 lc rgb "#0060c0" title 'K, tt', \
     ff_cold using 1:2 axes x1y1 with lines lw 2 lc rgb "#e07000" title 'K, ff_cold', \
     tt      using 1:3 axes x1y2 with lines lw 2 dt 3 lc rgb "#0060c0" title '|delta|, tt', \
     ff_cold using 1:3 axes x1y2 with lines lw 2 dt 3 lc rgb "#e07000" title '|delta|, ff_cold'
