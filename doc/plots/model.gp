# ------------------------------------------------------------------------------
# model.gp  --  compression and two-tone plots of the model
# ------------------------------------------------------------------------------
# Run by `make model_sweep`; the PNG files beside it are its output.
# gnuplot -e "run='build/model_sweep'" doc/plots/model.gp

set terminal pngcairo size 720,440 font "DejaVu Sans,10"
set grid
set key top left
compression = run.'/model_compression.dat'
two_tone    = run.'/model_two_tone.dat'

# ------------------------------------------------------------------------------
# 1 dB compression point
# ------------------------------------------------------------------------------
# The first row, at the lowest input, is taken as the small-signal gain and
# the crossing of 1 dB below it is interpolated between rows.
stats compression skip 1 every ::0::0 using 3 nooutput
gain_small = STATS_min
found = 0
p1db = 0
previous_pin = 0
previous_gain = 0
stats compression skip 1 using \
    ((found == 0 && $3 <= gain_small - 1) ? \
        (found = 1, p1db = previous_pin + ($1 - previous_pin) * (gain_small - 1 - previous_gain) / ($3 - previous_gain)) : 0, \
     previous_pin = $1, previous_gain = $3) nooutput
if (!found) { print "model.gp: no 1 dB compression in ".compression; exit status 1 }

# ------------------------------------------------------------------------------
# third-order intercept
# ------------------------------------------------------------------------------
# Slope-1 and slope-3 lines through the first row meet at IIP3.
stats two_tone skip 1 every ::0::0 using 1 nooutput
pin_small = STATS_min
stats two_tone skip 1 every ::0::0 using 2 nooutput
p1_small = STATS_min
stats two_tone skip 1 every ::0::0 using 3 nooutput
p3_small = STATS_min
iip3 = pin_small + (p1_small - p3_small) / 2
oip3 = p1_small + iip3 - pin_small
fundamental(x) = p1_small + (x - pin_small)
product(x) = p3_small + 3 * (x - pin_small)

# ------------------------------------------------------------------------------
# compression
# ------------------------------------------------------------------------------
set output 'doc/plots/model_compression.png'
set title 'Compression at tt (real-number model), one tone at 5.825 GHz'
set xlabel 'input power (dBm)'
set ylabel 'output power (dBm)'
set y2label 'gain (dB)'
set xrange [-40:0]
set yrange [-30:10]
set y2range [0:16]
set ytics nomirror
set y2tics
set arrow 1 from p1db, graph 0 to p1db, graph 1 nohead dt 2 lc rgb "gray40"
set label 1 sprintf('P1dB %.1f dBm', p1db) at p1db + 0.5, graph 0.08
plot compression skip 1 using 1:2 with linespoints lw 2 pt 7 ps 0.5 title 'output power', \
     '' skip 1 using 1:3 axes x1y2 with linespoints lw 2 pt 7 ps 0.5 title 'gain'

unset arrow 1
unset label 1
unset y2label
unset y2tics
set ytics mirror

# ------------------------------------------------------------------------------
# two tones
# ------------------------------------------------------------------------------
set output 'doc/plots/model_two_tone.png'
set title 'Two-tone test at tt (real-number model), 5.775 and 5.875 GHz'
set ylabel 'output power per tone (dBm)'
set xrange [-40:5]
set yrange [-100:20]
set label 1 sprintf('IIP3 %.1f dBm', iip3) at iip3, oip3 + 5 center
plot two_tone skip 1 using 1:2 with linespoints lw 2 pt 7 ps 0.5 title 'fundamental', \
     '' skip 1 using 1:3 with linespoints lw 2 pt 7 ps 0.5 title 'IM3, worse product', \
     fundamental(x) with lines dt 2 lc rgb "gray40" notitle, \
     product(x) with lines dt 2 lc rgb "gray40" notitle, \
     '+' using (iip3):(oip3) every ::0::0 with points pt 6 ps 1.5 lc rgb "black" notitle
