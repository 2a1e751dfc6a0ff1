# ------------------------------------------------------------------------------
# stability.gp  --  K, mu and |delta| to 60 GHz at tt and ff_cold
# ------------------------------------------------------------------------------
# gnuplot -e "tt='build/plots/stability_tt.dat'; ff_cold='build/plots/stability_ff_cold.dat'" doc/plots/stability.gp

if (!exists("tt") || !exists("ff_cold")) { exit error "stability.gp needs tt and ff_cold" }

set terminal pngcairo noenhanced size 760,500 font "DejaVu Sans,10"
set output 'doc/plots/stability.png'
set title 'Rollett K, mu and |delta| at tt and ff_cold to 60 GHz (extracted core)'
set label 1 'signoff sim signoff/lna.toml rf --corner tt, --corner ff_cold --at sp_stop=60e9 --at sp_points=2397' \
    at screen 0.01, 0.045 font ",8"
set label 2 'ind_q10 is fitted at 5.825 GHz and is not to be trusted far above 20 GHz.' \
    at screen 0.01, 0.015 font ",8"
set bmargin 5
set grid xtics mxtics ytics
set key at 15, 8e4 right top box opaque
set object 1 rect from 5.725, graph 0 to 5.925, graph 1 fc rgb "#d0d0d0" fs solid noborder behind

# axes
set xlabel 'frequency (GHz)'
set logscale x
set xrange [0.1:60]
set ylabel 'K, mu'
set logscale y
set yrange [0.5:1e5]
set format y '%g'
set y2label '|delta|'
set y2range [0:1.2]
set y2tics 0.2
set ytics nomirror

# K = mu = 1 limit
set arrow 1 from 0.1, 1 to 60, 1 nohead lw 2 dt 2 lc rgb "#c00000"
set label 3 'K = mu = 1' at 0.12, 1.3 tc rgb "#c00000"

# edge of the locked row
set arrow 2 from 20, graph 0 to 20, graph 1 nohead lw 1.5 dt 4 lc rgb "#404040"
set label 4 'locked row ends (20 GHz)' at 18.5, 3 rotate by 90 left tc rgb "#404040"

plot tt      using 1:2 axes x1y1 with lines lw 2 lc rgb "#0060c0" title 'K, tt', \
     ff_cold using 1:2 axes x1y1 with lines lw 2 lc rgb "#e07000" title 'K, ff_cold', \
     tt      using 1:4 axes x1y1 with lines lw 2 dt 2 lc rgb "#0060c0" title 'mu, tt', \
     ff_cold using 1:4 axes x1y1 with lines lw 2 dt 2 lc rgb "#e07000" title 'mu, ff_cold', \
     tt      using 1:3 axes x1y2 with lines lw 1.5 dt 3 lc rgb "#0060c0" title '|delta|, tt', \
     ff_cold using 1:3 axes x1y2 with lines lw 1.5 dt 3 lc rgb "#e07000" title '|delta|, ff_cold'
