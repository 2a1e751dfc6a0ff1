.. ----------------------------------------------------------------------------
.. replica_headroom.rst  --  replica cascode in triode at the fast corners
.. ----------------------------------------------------------------------------

Replica cascode in triode at the fast corners
=============================================

Seen
   With the gate of MBC on G2 (at VDD), ``make headroom`` (schematic) gave
   MBC 46 mV into triode at ff_cold and 108 mV at ff_cold_wcs, and MB only
   26 mV above VDSAT at ff, 1.08 V, 85 C. M1 and MB kept 43 to 67 mV at
   ss_hot and ss_cold.

Cause
   MB's gate and MBC's drain are both VB, so the two devices share VB between
   them: MB needs its VDSAT plus the margin at XB, and MBC needs its own VDSAT
   plus the margin from XB up to VB. With MBC's gate at VDD, XB follows the
   supply (XB = VDD - VGS of MBC), while VB follows the threshold of M1. At
   1.32 V XB rises above VB less MBC's VDSAT, and at 1.08 V with a hot, fast
   device VB is only 0.70 V for both. No width of MBC fixes both cases with
   its gate on VDD: at ff_cold MBC would need a VGS above 0.93 V and at
   ss_cold below 0.78 V, while the slow device always needs the larger VGS.

Fix
   MBC's gate is moved from G2 to G2B, the tap of a divider of two rhigh
   resistors from VDD to VB (30 um and 46 um, 0.5 um wide), so G2B sits at
   VB + 0.6 (VDD - VB) and XB tracks VB instead of the supply. MBC is
   widened to 10 fingers of 2 um, which cuts its VDSAT to about 0.2 V and
   raises XB to node X's level. Both resistors are rhigh, so the divider ratio
   holds over the corners while its current (2.2 uA, 1 % of the replica's)
   moves with the sheet resistance. M1 and M2's own bias is unchanged.

   The beta multiplier's resistor moved from 0.75 kohm of rppd and
   2.3 kohm of rsil to 1.6 kohm and 1.4 kohm, which holds more of the core
   current at 85 C (datasheet, gain budget at ss_hot). It took 10 mV of M1's
   margin at ss_hot, which is why the mix stops there.

   The margins after the fix are in the datasheet's headroom table
   (``make headroom``, schematic). Every device keeps at least 52 mV at the
   four corners and at ff, 1.08 V, 85 C. The replica ratio error is at most
   4.8 % on the extracted core (``signoff run signoff/lna_cascode.toml``),
   against 10 % allowed.

Attempts not kept
   Three other ways were tried on copies of the netlists (exploratory
   operating-point runs, not kept in the project):

   - MBC wider or narrower with its gate on G2. Every width trades MB against
     MBC, and none gives both 50 mV at ff_cold and ss_cold, as the cause above
     says.
   - A shunt regulator on G2 (a diode stack from G2 to VSS fed from VDD
     through a resistor) that lowers G2 and XB at 1.32 V. It reached 50 mV
     everywhere only with M2 widened to 20 instances of 8 fingers, whose
     drain capacitance detunes the tank and cost 1.6 dB of S21 at ss_hot after Ld was
     retuned, against a budget of less than 1 dB.
   - The same regulator with M2 at its present size reached 32 mV at best.

Still open
   At the passives-opposite crossing ss_cold_bcs (ss, 1.08 V, -40 C, res and
   cap at bcs) M1 keeps only 30.6 mV above VDSAT. There the bcs resistors
   raise the bias current by about a third, and X = VDD - VGS(M2) at 1.08 V
   leaves M1 no room. Only a wider M2 would help, at the cost in gain above.
   The amplifier still meets its rows there (``make crossings``).
