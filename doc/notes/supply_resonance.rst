.. ----------------------------------------------------------------------------
.. supply_resonance.rst  --  K below 1 at the supply bond wire's resonance
.. ----------------------------------------------------------------------------

Supply bond wire resonance near 1.1 GHz
==================================

Seen
   With the output damped, K fell to 0.68 at 1.12 GHz on the rf bench at tt
   (an earlier cut of the schematic with a
   current source standing in for the bias, 0.05 nH VSS return).

Cause
   The 1 nH, 0.5 ohm supply bond wire resonates with 20 pF of on-chip decoupling
   at 1.13 GHz with a Q of about 14, so VDD is no AC ground there and Ld and
   the cascode gate move with it.

Fix
   Half of the decoupling (2 x 5 pF) is a snubber in series with a 5 ohm rsil,
   close to the bond wire's characteristic impedance of 7 ohm. The other 10 pF
   stays direct to hold VDD at AC ground in the band.
