# ------------------------------------------------------------------------------
# wake.gp  --  supply current and output envelope after EN at tt
# ------------------------------------------------------------------------------
# Run by `make wake_plot` on the table and figures of scripts/wake_envelope.tcl.
# gnuplot -e "run='build/signoff/crossings.sim.wake_plot/spec/wake_plot/tt'" doc/plots/wake.gp

if (!exists("run")) { exit error "wake.gp needs run" }
figure(name) = system("sed -n 's/^".name." = //p' ".run."/post.log")
t_en = figure("t_en_ns")
t_half = figure("t_half_ns")
t_most = figure("t_90_ns")
if (t_en eq '' || t_half eq '' || t_most eq '') { exit error "wake.gp: no start-up figures in ".run."/post.log" }
t_en = real(t_en)
t_half = t_en + real(t_half)
t_most = t_en + real(t_most)

set terminal pngcairo noenhanced size 720,440 font "DejaVu Sans,10"
set output 'doc/plots/wake_tt.png'
set grid
set xrange [0:*]
set lmargin 10
set rmargin 3
set key bottom right

# EN and the 50 % and 90 % points of the envelope
set arrow 1 from t_en, graph 0 to t_en, graph 1 nohead dt 2 lc rgb "#606060"
set arrow 2 from t_half, graph 0 to t_half, graph 1 nohead dt 3 lc rgb "#c00000"
set arrow 3 from t_most, graph 0 to t_most, graph 1 nohead dt 3 lc rgb "#c00000"

set multiplot layout 2, 1 title 'Wake-up from EN at tt, 1.2 V, 27 C, -30 dBm at 5.825 GHz (extracted core)'

# supply current
set ylabel 'supply (mA)'
set format x ''
set label 1 'EN' at t_en, graph 0.9 offset 0.5, 0
set bmargin 0.5
plot run.'/wake_envelope.dat' using 1:3 with lines lw 2 lc rgb "#0060c0" title 'mean supply current per carrier period'

# output envelope
unset label 1
set label 2 '50 %' at t_half, graph 0.12 offset 0.5, 0 tc rgb "#c00000"
set label 3 '90 %' at t_most, graph 0.12 offset 0.5, 0 tc rgb "#c00000"
set label 4 'signoff sim benches/crossings.toml wake_plot --corner tt' at screen 0.01, 0.02 font ",8"
set format x '%g'
set xlabel 'time (ns)'
set ylabel 'RFOUT envelope (mV)'
set bmargin 3.5
set tmargin 0.5
plot run.'/wake_envelope.dat' using 1:2 with lines lw 2 lc rgb "#e07000" title 'carrier amplitude at RFOUT into 50 ohm'

unset multiplot
