# ------------------------------------------------------------------------------
# rf.gp  --  datasheet plots from the rf bench at one corner
# ------------------------------------------------------------------------------
# Run by `make plots` (tt) and `make plots_corners` (ss_hot); the PNG files
# beside it are its output.
# gnuplot -e "run='build/signoff/lna.sim.rf/spec/rf/tt'; corner='tt'" doc/plots/rf.gp

if (!exists("run") || !exists("corner")) { exit error "rf.gp needs run and corner" }
conditions = corner eq 'tt'      ? '1.2 V, 27 C' : \
             corner eq 'ss_hot'  ? '1.08 V, 85 C' : \
             corner eq 'ss_cold' ? '1.08 V, -40 C' : \
             corner eq 'ff_cold' ? '1.32 V, -40 C' : ''
if (conditions eq '') { exit error "rf.gp: unknown corner ".corner }

set terminal pngcairo noenhanced size 720,440 font "DejaVu Sans,10"
set grid
set key bottom right
db(re, im) = 10 * log10(re**2 + im**2)
set object 1 rect from 5.725, graph 0 to 5.925, graph 1 fc rgb "#e8e8e8" behind
set label 1 'signoff sim signoff/lna.toml rf --corner '.corner at screen 0.01, 0.02 font ",8"
set bmargin 4

# S-parameters across the band
set output 'doc/plots/sparam_'.corner.'.png'
set title 'S-parameters at '.corner.', '.conditions.' (extracted core)'
set xlabel 'frequency (GHz)'
set ylabel 'dB'
set xrange [4:8]
set yrange [-40:20]
plot run.'/rf_sp.dat' skip 1 using ($1/1e9):(db($4,$5)) with lines lw 2 title 'S21', \
     '' skip 1 using ($1/1e9):(db($2,$3)) with lines lw 2 title 'S11', \
     '' skip 1 using ($1/1e9):(db($8,$9)) with lines lw 2 title 'S22', \
     '' skip 1 using ($1/1e9):(db($6,$7)) with lines lw 2 title 'S12'

# noise figure across the band
set output 'doc/plots/nf_'.corner.'.png'
set title 'Noise figure at '.corner.', '.conditions.' (extracted core)'
set xrange [5.7:5.95]
set yrange [0:4]
set ylabel 'NF (dB)'
k = 1.380649e-23
plot run.'/rf_noise.dat' skip 1 using ($1/1e9):(10*log10(1 + $2**2 / (4*k*290*50))) with linespoints lw 2 title 'NF'
