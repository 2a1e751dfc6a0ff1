.. ----------------------------------------------------------------------------
.. replica_ratio.rst  --  M1 current below the replica's ratio
.. ----------------------------------------------------------------------------

M1 current below the design value
=================================

Seen
   With the replica MB diode-connected, M1 carried about 10 % less than 30
   times the replica's current at tt, and up to 20 % less at the slow
   corners.

Cause
   The diode-connected replica works at a drain voltage of about 0.72 V, while
   M1's drain (node X) sits near 0.45 V. At 0.13 um the drain voltage moves
   the current by several percent per 100 mV, so the ratio falls short of 30.

Fix
   A replica cascode MBC holds the replica's drain near node X's level. The
   cascode bench (``signoff sim signoff/lna_cascode.toml cascode --corner X``,
   extracted) measures 100 |I(D) / (30 I(VB)) - 1| at most 4.3 % at the four
   corners, against 10 % allowed. MBC's gate and width were changed later for
   headroom (note on the replica cascode in triode at the fast corners).
