.. ----------------------------------------------------------------------------
.. overstress.rst  --  terminal voltages of the core under a strong input
.. ----------------------------------------------------------------------------

Overstress of the core under a strong input
===========================================

1. Where the stress comes from
------------------------------

Ld returns D to VDD, so the mean of D is VDD and the tank's swing of
amplitude A rides on it. M2's gate G2 is held at VDD by its 2 kohm feed
and 4 pF to VSS, and its source X sits at G2 less M2's gate-source voltage
(0.4 to 0.9 V over a cycle). At the crest of D:

- VGD of M2 is A, whatever the supply,
- VDS of M2 is A + VDD - X, which is the first pair to pass 1.6 V because
  VDD - X adds 0.4 to 0.6 V to the swing,
- VDB of M2 is VDD + A, since its bulk is VSS.

Below compression A follows the gain. Above it, A is set by the largest
fundamental current of the cascode times the tank's load (Ld's loss in
parallel with the transformed 50 ohm, about 330 ohm), so A keeps rising
slowly with the input. Before any attempt below (the schematic with the
stability changes), the stress bench at ff_cold gave VDS of M2 of 1.548 V
at -15 dBm, 1.870 V at -10 dBm and 2.087 V at 0 dBm
(``signoff sim signoff/lna.toml stress --corner ff_cold --samples 0``).

The gate of M1 swings about QL times half the source voltage around VB, which
sets VGS, VGD and VGB of M1. With EN low the gate clamp MC holds G near
VSS, and its own VGD (G against ENB at VDD) is the largest pair.

2. What the blocks can hold
---------------------------

The table lists each stressed pair and the block that can hold it.

================  ===============================  ===================================================
Pair              Set by                           Held by
================  ===============================  ===================================================
M2 VDS, VGD       swing A at D, VDD                lna_tank: a lower tank load or a clamp from D to VDD
M1 VGS, VGD, VGB  gate swing, QL of the match      lna_match: a lower QL or input limiting, both cost NF
MC VGD (EN low)   G against ENB                    lna_bias: MC's size (held at 1.38 V)
M2 VDB, VSB       D and X against the substrate    no block: bulk is VSS for every sg13_lv_nmos
static pairs      VDD and ground bounce            no block: VDD is up to 1.32 V
================  ===============================  ===================================================

A change in lna_cascode does not help M2: more current with a lower tank
load keeps the gain but needs more supply power, and the bias that sets the
current is lna_bias. M2's drain junction to the substrate reaches
VDD + A (2.4 V at ff_cold and 0 dBm with the clamp), above the model card's
1.6 V but far below the process specification's 12 V junction breakdown,
and no block can hold it because every lv nMOS has its bulk on VSS. It is
printed by the stress bench and held to 12 V.

3. Attempts
-----------

Each attempt was run with the stress bench at ff_cold, its worst corner, and
the rf bench at ss_hot, where S21 is tightest (schematic). The first two
were run on copies of the netlists with the change, which is not in the
project. The third is in lna_tank and its figures come from
``signoff sim signoff/lna.toml stress --corner X --samples 0`` and
``signoff sim signoff/lna.toml rf --corner X --samples 0``.

The table gives pin_safe_dbm (the highest step with every pair within
1.6 V), the pair that sets it, and the cost in S21 at ss_hot against
12.334 dB before the clamp.

===  ====================================  =============  =============================  ===================
No.  Change                                pin_safe_dbm   Pair at 0 dBm                  S21 at ss_hot
===  ====================================  =============  =============================  ===================
--   none                                  -15 dBm        M2 VDS 2.087 V                 12.334 dB
1    pMOS clamp 100 um, C1 15.5 um         0 dBm          M2 VDS 1.471 V                 11.181 dB (-1.15)
1a   pMOS clamp 100 um, C1 12.5 um         (not run)      --                             12.167 dB (-0.17)
2    pMOS clamp 60 um, C1 13 um            -5 dBm         M2 VDS 1.654 V                 12.309 dB (-0.03)
3    pMOS clamp 80 um, C1 12.5 um          0 dBm          M2 VDS 1.594 V                 12.221 dB (-0.11)
===  ====================================  =============  =============================  ===================

The clamp MCL is an sg13_lv_pmos from D to VDD with its source and n-well on
D and its gate and drain on VDD. It is off at rest (VGS = 0) and conducts
once D rises about 0.4 V above VDD, so it clips the crest that sets M2's VDS
and VGD. Its own pairs stay below 1.1 V. Its gate and well capacitance
detune the tank, which a smaller C1 gives back. Attempt 1 without the retune
cost 1.15 dB, and with C1 retuned it misses the ss_hot gain budget of
12.2 dB by 0.03 dB. Attempt 2 keeps the gain but fails at 0 dBm. Attempt 3
holds 0 dBm at ff_cold with 6 mV to spare and keeps S21 at ss_hot at
12.22 dB, so it is kept. NF at
ss_hot moved from 2.321 to 2.308 dB and the supply current is unchanged,
since the clamp carries no current at rest. The clamp costs IIP3, however:
its capacitance and subthreshold current are nonlinear in D, and IIP3 at tt
fell from -2.19 to -6.09 dBm (``signoff sim signoff/lna.toml iip3 --corner tt
--samples 0``, before and after), with -5.90 dBm at ss_hot, still 4 dB above
the -10 dBm row. The IM3 slope between the two levels is 3.7 at tt, so part
of the IM3 is of higher order than the cubic term.

The table gives the stress bench with the clamp at every corner, with the
drawn core (extracted lna_cascode and lna_bias) and the match retuned for it
as in "Stability with a 0.1 nH VSS return"
(``signoff sim signoff/lna.toml stress --corner X --samples 0``).

=========  ==============  ==========================  ================  ==================
Corner     pin_safe_dbm    Largest pair at 0 dBm       EN low, largest   M2 drain junction
=========  ==============  ==========================  ================  ==================
tt         0 dBm           M1 VGS 1.474 V              MC VGD 1.266 V    2.206 V
ss_hot     0 dBm           M1 VGS 1.558 V              MC VGD 1.165 V    2.005 V
ss_cold    0 dBm           M1 VGS 1.575 V              MC VGD 1.152 V    2.055 V
ff_cold    0 dBm           M2 VDS 1.455 V              MC VGD 1.378 V    2.356 V
=========  ==============  ==========================  ================  ==================

With the clamp, M2 stays below 1.47 V at every step and corner. At the slow
corners the gate of M1 comes within 25 to 42 mV of its rating: VB is
highest there, and the gate's crest at 0 dBm takes VGS of M1 to 1.575 V at
ss_cold. This margin follows VB and the match. The schematic before the
match was retuned gave 1.596 V there, and an earlier run, before the
replica's gate feed changed VB, gave 1.611 V and a pin_safe_dbm of -3 dBm.
Holding the gate with more margin needs limiting at the input, which adds
capacitance and loss at the gate and costs NF. It was not tried in this
cut. With EN low, no pair passes 1.38 V at any corner.

With the drawn core and the retuned match, IIP3 is -6.08 dBm at tt and
-6.33 dBm at ss_hot (``signoff sim signoff/lna.toml iip3 --corner X
--samples 0``).

4. Absolute maximum RF input
----------------------------

The absolute maximum RF input at RFIN is 0 dBm of available power at
5.825 GHz from 50 ohm, at every corner, EN high or low, with the drawn core.
It is the highest step of the stress bench. The pair closest to its 1.6 V
rating there is VGS of M1 at ss_cold (1.575 V), and M2's VDS at ff_cold
(1.455 V) is the largest on the output side. The bench stops at 0 dBm, so
no higher level is rated.
