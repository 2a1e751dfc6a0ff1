.. ----------------------------------------------------------------------------
.. gate_feed_resistance.rst  --  gate-feed rhigh below its noise budget
.. ----------------------------------------------------------------------------

Gate-feed rhigh below its noise budget when hot
===============================================

Seen
   With RB 7.4 um long, ``make crossings`` gave 16.3 kohm at ff_hot_low
   (ff, 1.08 V, 85 C, resistors at bcs), below the 20 kohm that the noise
   budget gives the gate feed. NF there was 2.13 dB.

Cause
   RB had been sized for 20 kohm at bcs and -40 C. rhigh's temperature
   coefficient of -2300 ppm/K takes about a quarter of its value off between
   -40 and 85 C, so the hot end of the bcs corner is the least resistance.

Fix
   RB is 9.6 um long. The bias bench gives 21.1 kohm at ff_hot_low, the least
   of every corner and crossing, 31.4 kohm at tt and 45.6 kohm at ss_cold
   (``make crossings`` and ``signoff run signoff/lna_bias.toml``). The larger
   gate RC lengthens the start-up: the bias alone settles in 664.6 ns and the
   amplifier's supply current in 688 ns at ss_cold (``signoff run
   signoff/lna.toml``, extracted), against the limit of 1000 ns. NF at tt is
   1.76 dB.
