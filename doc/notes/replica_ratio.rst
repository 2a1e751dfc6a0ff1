.. ----------------------------------------------------------------------------
.. replica_ratio.rst  --  M1 current below the replica's ratio
.. ----------------------------------------------------------------------------

M1 current below the design value
=================================

Seen
   The bias delivers 0.25 mA into the replica at tt, but M1 carries 6.8 mA
   instead of 7.5 mA (wake bench, tt, schematic: 8.16 mW in all). At ss_cold
   the reference current falls 41 % and M1's gm about 23 % (bias block bench,
   schematic).

Cause
   The diode-connected replica works at a drain voltage of about 0.72 V, while
   M1's drain (node X) sits near 0.45 V, so the ratio is 26.8 rather than 30.
   M1 at 0.13 um does not follow the square law that keeps gm constant in a
   beta multiplier.

Fix
   None in this release. S21 stays at 13.8 dB or more at every corner, against
   the 11 dB limit. A cascode on the replica, or a larger mirror leg, would
   bring the current to 7.5 mA when the gain budget needs it.
