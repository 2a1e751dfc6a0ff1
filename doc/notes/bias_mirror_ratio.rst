.. ----------------------------------------------------------------------------
.. bias_mirror_ratio.rst  --  MP3's finger count against M1's headroom
.. ----------------------------------------------------------------------------

MP3's finger count against M1's headroom
========================================

Seen
   With the replica in lna_cascode at 3 fingers, its design current is
   0.375 mA. MP3 at 38 fingers of MP1's 4 (9.5 times a nominal 40 uA, so
   1.3 % high on paper) delivered 0.3657 mA into VB at tt, 2.5 % low
   (``signoff sim signoff/lna_bias.toml bias --corner tt --schematic``,
   figure ``i_vb_ma``).

Cause
   The beta multiplier runs at about 38.5 uA per branch at tt, not at the
   40 uA that the ratio assumed. The mirror itself copies MP1 closely, so the
   shortfall is the reference's own.

Fix
   MP3 has 39 fingers (w = 78 um, l = 0.5 um), which gives 0.3751 mA at tt on
   the schematic and on the extracted block (``signoff run
   signoff/lna_bias.toml``). The odd count is drawn as three parts of 13
   fingers, the middle one at the centre of the MP1 and MP2 group and the
   outer two at its ends, so MP1, MP2 and MP3 share one centroid. The
   extracted VB current follows the reference over the corners: 0.2481 mA at
   ss_cold, 0.3184 mA at ss_hot and 0.436 mA at ff_cold.

Second failure
   With 39 fingers the core current rose about 3 % over the drawn release
   (9.371 mW at tt against 8.951 mW, wake bench), and ``make headroom``
   (schematic) gave M1 45.4 mV above VDSAT at ss_hot and 47.4 mV at the
   crossing ff, 1.08 V, 85 C, below the 50 mV target.

Fix
   MP3 went back to 38 fingers (w = 76 um), drawn as 13, 12 and 13 fingers,
   which keeps the P row symmetric about its middle, so the three centroids
   still coincide (printed by layout/lna_bias.tcl). ``make headroom`` then
   gives 50.4 mV at ss_hot and 53.4 mV at ff, 1.08 V, 85 C. The replica
   runs about 2.5 % under its 0.375 mA design current, so M1's current is
   that much lower too; the replica ratio is not affected.
