.. ----------------------------------------------------------------------------
.. stability_return.rst  --  K above 1 with a 0.1 nH VSS return
.. ----------------------------------------------------------------------------

Stability with a 0.1 nH VSS return
==================================

Seen
   Every bench now returns VSS to the board's ground through 0.1 nH and
   0.1 ohm, and ind_q10 has a spiral-like loss (Q = 10 at 5.825 GHz, a DC
   resistance, a skin-effect rung and an oxide and substrate shunt to VSS at
   each end, plotted in ``doc/plots/ind_q10_q.png`` by ``make ind_q10_plot``).
   With the first release's schematic, the rf bench gave K = 0.70 at 1.25 GHz
   at ff_cold (\|S11\| just above 1) and K = 0.94 near 4.2 GHz at tt. The
   low dip follows the supply bond wire: 1.75 GHz with 0.5 nH, 0.9 GHz with
   2 nH.

Cause
   The spiral-like model has a Q near 3.5 at 1.2 GHz where the series-R model
   had 2, so it damps the low frequencies less. The VSS return carries both
   the input loop current and the load current, so its voltage feeds the
   output back into M1's gate-source loop. With 0.1 nH, S12 in the band is
   about -23 dB, against -34 dB with no return, and K falls wherever S21 is
   still high and the ports are reactive: at the supply resonance (1 nH bond
   wire against 10 pF of undamped decoupling) and on the lower skirt of the
   band (4 to 5 GHz).

Fix
   Four changes were made, one at a time, each followed by the rf bench at
   tt and ss_hot (``signoff sim signoff/lna.toml rf --corner X --samples 0``,
   schematic). The fifth row is the drain clamp of the overstress work
   (overstress.rst), which also moves K.

   The table gives the least S21 in the band and the least K from 0.1 to
   20 GHz after each step.

   ====  ==============================================  =========  ===========  ======  ==========  =========
   Step  Change                                          S21 tt     S21 ss_hot   K tt    K ff_cold   K ss_hot
   ====  ==============================================  =========  ===========  ======  ==========  =========
   0     0.1 nH return, spiral-like ind_q10              14.141 dB  12.372 dB    0.941   0.700       1.050
   1     supply snubber 2 x 5 pF to 4 x 5 pF (5 ohm)     14.083 dB  12.338 dB    0.957   0.886       1.061
   2     RFOUT to VSS: 23 ohm rsil and 2.5 nH            13.755 dB  11.891 dB    1.074   1.041       1.163
   3     C2's return: 5.4 ohm rsil to 2.5 ohm rppd       14.072 dB  12.492 dB    1.064   1.035       1.146
   4     Ls 0.187 nH to 0.21 nH                          13.875 dB  12.334 dB    1.120   1.095       1.198
   5     drain clamp, C1 15.5 um to 12.5 um              13.557 dB  12.221 dB    1.247   1.217       1.334
   6     as step 5, with the replica resized             13.526 dB  12.255 dB    1.249   1.227       1.331
   ====  ==============================================  =========  ===========  ======  ==========  =========

   Row 6 is the whole schematic at the time of the last runs, which also
   holds the resized replica cascode and its gate feed, run with
   ``--schematic``. At ss_cold it gives S21 12.780 dB and K 1.315.

   Step 1 makes the snubber twice the direct decoupling, which removes the
   supply resonance dip for 0.04 dB. Step 2 loads the output below the band,
   where the 2.5 nH shunt is a low impedance, and lifts the 4 GHz dip. Its
   resistor is rsil, whose value at ff and -40 C is 0.7 of typical, so it
   damps most where K is least and costs least at ss_hot. Step 3 gives back
   the gain of step 2: C2's damping resistor was rsil, which is 1.3 times
   typical at ss_hot and 0.7 at ff_cold, the wrong way round, and rppd of
   mostly contact resistance stays within 5 % over the corners, so half the
   value is enough. Step 4 raises the degeneration, which gained about 0.04
   of K for every 0.1 dB of S21, twice the rate of any damping resistor
   tried. Steps 1 to 4 cost 0.04 dB of S21 at ss_hot and 0.27 dB at tt.

   Other dampers were tried and not kept, because each gave less K for the
   gain it cost at ff_cold: a larger C2 resistor (10 ohm: K 0.98, -0.40 dB),
   a series R-C at RFOUT, D or RFIN, a gate resistor on M1 or M2, and a
   larger or a damped cascode gate capacitor.

The supply bond wire and the return were swept with ``make stability_sweep``
(the rf bench once for each pair, ``--at l_return=... --at l_bond=...
--schematic``, with every step above). The table gives the least K from 0.1
to 20 GHz, as the target writes it to ``build/stability/k_min.txt``.

=======  ========  ===========  ===========  ===========  ===========
Corner   VDD wire  VSS 0.05 nH  VSS 0.1 nH   VSS 0.2 nH   VSS 0.3 nH
=======  ========  ===========  ===========  ===========  ===========
tt       0.5 nH    1.643        1.206        0.9117       0.7067
tt       1 nH      1.694        1.249        0.7737       0.5133
tt       2 nH      1.72         1.271        0.6797       0.0238
ff_cold  0.5 nH    1.59         1.188        0.791        -5.509
ff_cold  1 nH      1.637        1.227        -0.1459      -8.35
ff_cold  2 nH      1.66         1.248        -1.127       -10
=======  ========  ===========  ===========  ===========  ===========

K stays above 1 for a return of at most 0.1 nH with every bond wire from
0.5 to 2 nH. At 0.2 nH it falls below 1, so the board must keep the VSS
return at 0.1 nH or less, which is what the benches carry. S21 at ss_hot is
12.26 dB on the schematic, which leaves 11.56 dB once extraction takes its
expected 0.7 dB.
