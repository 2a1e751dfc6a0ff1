.. ----------------------------------------------------------------------------
.. clamp_well_margin.rst  --  the clamp's well on D and the margin against Q
.. ----------------------------------------------------------------------------

The clamp's well on D and the margin against the inductors' Q
=============================================================

Seen
   The drain clamp MCL is a pMOS whose n-well is tied to D. The kit's Magic
   extraction carries no n-well to substrate junction, so the well was in no
   netlist. Carried by hand as the kit's ddnwpsub from D to VSS (its drawn
   22.34 x 4.1 um well, most of its capacitance sidewall), K with both
   returns at 0.3 nH fell to 0.914 at ff_cold (k_wide row, limit 1), and K
   with 0.25 nH at Q 15 to 0.920. At Q 8, S21 at ss_hot fell to 10.47 dB,
   under the 11 dB of s21_q8.

Cause
   The well's capacitance from D to VSS closes a path from the output back
   into M1's gate-source loop through the VSS return, which is also Ls's
   return. Above the tank's resonance the loop shows a negative resistance,
   and the 0.25 to 0.3 nH returns bring it near 6.2 GHz. The same
   capacitance detunes the tank downwards, which costs S21 at 5.925 GHz.

Fix
   - MCL redrawn as 16 fingers of 5 um: a well of 10.1 x 7.1 um, with less
     perimeter than 40 fingers of 2 um. lna_tank carries it as ddnwpsub
     from D to VSS with the drawn area and perimeter, and ``make wells`` (run
     by ``make test``) fails when the two part (well_junction in
     signoff/pending says why this is an own check).
   - D's route to Ld runs over a Metal1 shield on VSSO (Cw_d 38 fF in the top
     cell, 1.5 times the unshielded route): its current returns through VSSO
     and not through Ls's loop.
   - The tap retuned for the added capacitance: C1 10.5 um, C2 12.5 um, and
     RC2 17 um wide (about 11.7 ohm).

Attempts
   Each line is one change, run with ngspice on copies of the rf bench's run
   folder of ``signoff sim signoff/lna.toml rf`` (extracted leaves, the pad in
   place), before the Via2 change to lna_cascode. The columns are the least K
   from 0.1 to 20 GHz at ff_cold with both returns at 0.25 nH and Q 15 (A),
   at 0.3 nH and Q 10 (B), and at 0.1 nH and Q 15 (E); and the least S21 in
   the band at ss_hot at Q 8 (D) and Q 10 (F). A dash is a figure not
   recorded. S11, NF and supply current were not recorded for the attempts
   that were dropped; they are given below for the design kept.

   =============================================  =====  =====  =====  ========  ========
   Change                                         A      B      E      D (dB)    F (dB)
   =============================================  =====  =====  =====  ========  ========
   no well carried (the netlist before)           1.142  1.108  --     11.06     --
   22.34 x 4.1 um well carried as ddnwpsub        0.920  0.914  1.511  10.47     11.35
   with it, Cw_d to VSSO                          1.139  1.112  --     --        --
   with it, Cw_rfout to VSSO                      1.133  --     1.427  --        --
   well 8.06 x 7.1 um                             0.993  0.977  1.514  10.70     11.61
   C1 12 um                                       0.963  --     --     10.89     --
   C1 11.5 um                                     0.935  --     --     11.06     --
   RC2 17 um                                      1.012  --     1.615  10.59     --
   RC2 13 um                                      1.037  --     1.777  10.42     --
   Lg 2.75 nH                                     0.932  --     --     10.75     --
   Lg 3.05 nH                                     1.059  --     --     10.61     --
   3 kohm from D to VDD                           1.140  --     --     10.27     --
   =============================================  =====  =====  =====  ========  ========

   Some levers did nothing useful or were worse, and were not taken further:

   - Ls 0.33 and 0.38 nH: no gain in K.
   - M1's bias 9 % and 19 % higher: S21 at Q 8 rose 0.07 and 0.12 dB, K did
     not move.
   - An RC link of 5 to 40 ohm and 3 pF from VSS to VSSO: K fell as low as
     -4.3.
   - A rsil damper from D to VDD, 150 or 220 um: S21 at Q 8, ss_hot, 10.07
     and 10.14 dB.
   - A series RC from G to VSS: 8.87 dB.

   The design kept combines the 10.1 x 7.1 um well, Cw_d on VSSO and the
   retuned tap. With it, ``signoff sim signoff/lna.toml rf --corner X``
   (extracted leaves, before the Via2 change) gave:

   =============================  =======  =======  =======  =======
   Figure                         tt       ss_hot   ss_cold  ff_cold
   =============================  =======  =======  =======  =======
   S21 least, Q 10 (dB)           14.086   12.419   13.160   14.786
   S21 least, Q 8 (dB)            12.911   11.316   12.034   13.540
   S11 most, Q 10 (dB)            -13.64   -12.38   -12.62   -14.13
   NF most, Q 10 (dB)             1.906    2.466    1.656    1.439
   K least, 0.1 nH, Q 10          1.664    1.687    1.719    1.653
   =============================  =======  =======  =======  =======

   Q 15 with 0.1 nH returns gave K of at least 1.631 (ff_cold), and with
   0.25 nH at least 1.155; Q 10 with 0.3 nH at least 1.113 (ff_cold, at
   6.53 GHz). 30 of 30 mismatch samples at ss_hot and Q 8 met the gain and
   noise rows (S21 11.144 to 11.407 dB, NF 2.744 to 2.776 dB).

Missed
   - The stretch row k_wide_q15_stretch (K above 1 with 0.3 nH returns at
     Q 15) is not met: 0.815 at ff_cold, 0.916 at tt, 0.922 at ss_cold and
     1.051 at ss_hot in the same runs. The attempts that raised K with the
     wider returns (RC2 13 um, Lg 3.05 nH, 3 kohm from D to VDD) left S21
     at Q 8 and ss_hot below 11 dB (10.42, 10.61 and 10.27 dB), and the losses that damp the loop
     also damp the tank. The row stays in signoff/pending with its best
     figure.
   - The aims of 11.3 dB for s21_q8 at ss_hot and 1.55 for k_q15 are met
     (11.316 dB and 1.631), with 0.016 dB to spare on the first.

Side effect
   IIP3 at tt fell from -3.428 dBm (the run of record before this change) to
   -6.317 dBm (``signoff sim signoff/lna.toml iip3 --corner tt``,
   extracted), against the row's -10 dBm and the plan's target of -5 dBm.
   With the ddnwpsub junction removed from a copy of lna_tank, the same
   bench gave -5.815 dBm, so the junction's nonlinear capacitance on D
   costs 0.5 dB. The rest came with the reshaped clamp and the retuned tap
   (a higher Re Z at D, so a larger swing there), which were not run apart.
   The plan's target stays open in signoff/pending (iip3_tt_target).
