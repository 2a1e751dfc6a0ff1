.. ----------------------------------------------------------------------------
.. bias_mirror_ratio.rst  --  VB current short with a 38-finger mirror
.. ----------------------------------------------------------------------------

VB current short of the 3-finger replica's design value
=======================================================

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
