# ------------------------------------------------------------------------------
# rf.gp  --  datasheet plots from the rf bench at tt
# ------------------------------------------------------------------------------
# Run by `make plots`; the PNG files beside it are its output.
# gnuplot -e "run='build/signoff/lna.sim.rf/spec/rf/tt'" doc/plots/rf.gp

set terminal pngcairo size 720,440 font "DejaVu Sans,10"
set grid
set key bottom right
db(re, im) = 10 * log10(re**2 + im**2)
set object 1 rect from 5.725, graph 0 to 5.925, graph 1 fc rgb "#e8e8e8" behind

# S-parameters across the band
set output 'doc/plots/sparam_tt.png'
set title 'S-parameters at tt, 1.2 V, 27 C (extracted core)'
set xlabel 'frequency (GHz)'
set ylabel 'dB'
set xrange [4:8]
set yrange [-40:20]
plot run.'/rf_sp.dat' skip 1 using ($1/1e9):(db($4,$5)) with lines lw 2 title 'S21', \
     '' skip 1 using ($1/1e9):(db($2,$3)) with lines lw 2 title 'S11', \
     '' skip 1 using ($1/1e9):(db($8,$9)) with lines lw 2 title 'S22', \
     '' skip 1 using ($1/1e9):(db($6,$7)) with lines lw 2 title 'S12'

# noise figure across the band
set output 'doc/plots/nf_tt.png'
set title 'Noise figure at tt, 1.2 V, 27 C (extracted core)'
set xrange [5.7:5.95]
set yrange [0:4]
set ylabel 'NF (dB)'
k = 1.380649e-23
plot run.'/rf_noise.dat' skip 1 using ($1/1e9):(10*log10(1 + $2**2 / (4*k*290*50))) with linespoints lw 2 title 'NF'
