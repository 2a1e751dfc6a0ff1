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
   A replica cascode MBC, a copy of two fingers of M2 with its gate on G2,
   holds the replica's drain at node X's level, which brings M1 to its ratio
   of 30 (7.49 mA from the supply at tt, bias included). Part of the reference resistor is rsil (+3100 ppm/K), which offsets the
   mobility's rise at -40 C. M1 then carries about 76 % of its tt current at
   ss_cold instead of 57 % (bias block operating point, schematic), and the
   wake bench at ss_cold settles at 5.29 mA in 441 ns. Before the fix the
   wake bench at ss_cold settled at 3.75 mA, below half of the 7.9 mA design
   current, so t_on was printed as the run length and the startup row failed.
