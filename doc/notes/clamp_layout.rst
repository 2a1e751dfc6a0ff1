.. ----------------------------------------------------------------------------
.. clamp_layout.rst  --  DRC failures met while drawing the drain clamp
.. ----------------------------------------------------------------------------

DRC failures met while drawing the drain clamp
==============================================

Gate not enclosed by pSD
   Seen: with gate contacts at the bottom only (``topc 0``), the kit's deck
   reported pSD.i on all 40 fingers.
   Cause: the generator then draws the n-tap ring 0.19 um closer, and pSD
   encloses the gates by 0.22 um instead of 0.30 um at the top.
   Fix: MCL keeps gate contacts at both ends, and both rows are joined to VDD.

Gate pads 0.08 um apart
   Seen: M1.b on every Metal1 gate pad of the 40-finger PMOS.
   Cause: at 0.51 um pitch, the generator's Metal1 pads over the poly
   contacts are 0.43 um wide.
   Fix: lna_output.tcl fills each row of pads with a Metal1 bar of their full
   height. A bar inset from the pads leaves notches, which fail M1.b as well.

Well tie beside the gate bar
   Seen: M1.e where the n-tap ring ran 0.185 um from the upper gate bar.
   Cause: Metal1 added along the ring's top side to reach D made the ring a
   wide line over a 20 um run, which needs 0.22 um.
   Fix: the ring reaches D through tabs on its left and right sides instead.
