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
   extracted) measured 100 |I(D) / (30 I(VB)) - 1| at most 4.3 % at the four
   corners in the first drawn cut, against 10 % allowed; the run of record
   of the drawn release gave 4.78 % at ff_cold. With the 3-finger replica in
   the middle of the M1 row (ratio 20), the run of record of this release
   gives 1.49 % at tt and at most 4.45 % (ff_cold). MBC's gate and width were changed later for
   headroom (note on the replica cascode in triode at the fast corners).
