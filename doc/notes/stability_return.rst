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
   about -23 dB at ff_cold, against -34 dB with the return shorted
   (``rf_sp.dat`` of the rf bench at step 0, with ``--at l_return=0.001n``
   for the second figure). K falls wherever S21 is still high and the ports
   are reactive: at the supply resonance (1 nH bond wire against 10 pF of
   undamped decoupling) and on the lower skirt of the band (4 to 5 GHz).

Fix
   Four damping changes were made one at a time (steps 1 to 4), each
   followed by the rf bench at tt, ss_hot and ff_cold (``signoff sim
   signoff/lna.toml rf --corner X --samples 0``, schematic). Step 5 is the
   drain clamp of "Overstress of the core under a strong input", which also
   moves K, and step 7 retunes the match for the drawn core.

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
   7     Lg 2.7 nH, Ls 0.25 nH, C2's return 3.1 ohm      13.182 dB  12.001 dB    1.331   1.312       1.407
   ====  ==============================================  =========  ===========  ======  ==========  =========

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

   Other dampers were tried on copies of the netlists at ff_cold and not
   kept, because each gave less K for the gain it cost: a larger C2
   resistor (10 ohm: K 0.98 for -0.40 dB), a series R-C at RFOUT, D or
   RFIN, a gate resistor on M1 or M2, and a larger or a damped cascode gate
   capacitor.

   Row 6 also holds the resized replica cascode and its gate feed, run with
   ``--schematic``. Row 7 retunes the match for the drawn core, whose M1
   array has more gate capacitance and a lower w_T than the schematic's:
   with the drawn core and row 6, S11 was -7.68 dB at ff_cold (Zin about
   34 + j34 ohm) and K fell to 1.09. A shorter Lg moves the resonance back,
   a longer Ls restores Re Zin, and C2's damping resistor goes back up to
   3.1 ohm for a dip near 8.5 GHz that the drawn core shows.

Results
   The table gives the rf bench with the drawn core (extracted lna_cascode and
   lna_bias, ``signoff sim signoff/lna.toml rf --corner X --samples 0``) and
   with the schematic (the same with ``--schematic``), both for row 7. delta
   is the largest magnitude of S11 S22 - S12 S21 from 0.1 to 20 GHz.

   =========  ==========  ==========  ========  ======  ========  =================
   Corner     S21 least   S11 most    NF most   K       delta     Netlist
   =========  ==========  ==========  ========  ======  ========  =================
   tt         13.519 dB   -10.654 dB  1.771 dB  1.165   0.822     drawn core
   ss_hot     11.941 dB   -11.394 dB  2.306 dB  1.214   0.817     drawn core
   ss_cold    12.642 dB   -11.372 dB  1.545 dB  1.182   0.815     drawn core
   ff_cold    14.466 dB   -9.963 dB   1.329 dB  1.160   0.826     drawn core
   tt         13.182 dB   -18.245 dB  1.787 dB  1.331   0.806     schematic
   ss_hot     12.001 dB   -18.674 dB  2.294 dB  1.407   0.801     schematic
   ss_cold    12.474 dB   -19.718 dB  1.545 dB  1.393   0.798     schematic
   ff_cold    13.835 dB   -16.009 dB  1.353 dB  1.312   0.810     schematic
   =========  ==========  ==========  ========  ======  ========  =================

Sweep
   The supply bond wire and the return were swept with
   ``make stability_sweep`` (the rf bench once for each pair,
   ``--at l_return=... --at l_bond=...``, with the drawn core and every step
   above). The table gives the least K
   from 0.1 to 20 GHz, as the target writes it to
   ``build/stability/k_min.txt``.

   =======  ========  ===========  ===========  ===========  ===========
   Corner   VDD wire  VSS 0.05 nH  VSS 0.1 nH   VSS 0.2 nH   VSS 0.3 nH
   =======  ========  ===========  ===========  ===========  ===========
   tt       0.5 nH    1.461        1.112        0.867        0.2038
   tt       1 nH      1.517        1.165        0.685        -1.508
   tt       2 nH      1.543        1.193        0.5998       -3.257
   ff_cold  0.5 nH    1.433        1.112        0.2593       -7.704
   ff_cold  1 nH      1.485        1.16         -3.174       -10.41
   ff_cold  2 nH      1.51         1.099        -4.965       -12.39
   =======  ========  ===========  ===========  ===========  ===========

   K stays above 1.09 for a return of at most 0.1 nH with every bond wire
   from 0.5 to 2 nH. At 0.2 nH it falls below 1, so the board must keep the VSS
   return at 0.1 nH or less, which is what the benches carry. S21 at ss_hot
   is 11.94 dB with the drawn core, above the 11.5 dB that the gain budget
   keeps for the extracted amplifier.

Run of record
   The drawn-core rows of the results table come from runs made before the
   last commits of the drawn release. That release's run of record (its
   ``signoff run signoff/lna.toml``) gave 13.524 dB, -10.641 dB and
   1.764 dB at tt, and 14.473 dB and -9.95 dB at ff_cold. The second ground,
   the pad and the retuned match have changed every figure since (note on
   the second ground, and the datasheet).
