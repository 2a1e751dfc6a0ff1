.. ----------------------------------------------------------------------------
.. design_review.rst  --  review findings of the LNA plan and their coverage
.. ----------------------------------------------------------------------------

=============================
LNA design review: findings
=============================

1. Findings of the first review
===============================

The plan was reviewed before any design work by reading and hand calculation,
with device figures read from the kit's model cards. The table below keeps each
finding with its failing case, its severity, the fix taken into the plan, and the
test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The rfmode=1 card gives every instance a fixed gate resistance (rgo = 40
       ohm), so a single wide M1 adds tens of ohm in series with the input and
       NF reaches 4 to 5 dB.
     - serious
     - M1 and M2 are 20 repeated instances of three fingers each, and Ls is
       sized for omega_T Ls = 50 ohm less R_Lg, R_Ls and R_g. The fT bench
       measures 63 ohm per instance (rgo plus the finger and channel terms),
       so R_g of the array is 3.15 ohm.
     - rf bench, rows s11 and nf at every corner; benches/ft.sp prints rg_ohm
       and scripts/size_lna.tcl prints the array's rg_ohm.
   * - DR2
     - An exchange of C1 and C2 fails no row, so it is no use as a planted fault.
     - serious
     - The circuit fault is the exchange of the Lg and Ls values in lna_match.
     - fault lg_ls_swapped on spec:s11 (tests/faults/lg_ls_swapped.patch).
   * - DR3
     - A bias that never starts leaves the supply current at leakage, which is
       settled within 5 % at once, so the start-up row would pass.
     - serious
     - t_on is only taken when the final current is above half of the design
       current, else the run length is printed; the wake run lasts 2 us.
     - tests t_on-1 to t_on-4, wake-1 and wake-2 in tests/measure.test; faults
       startup_wrong_node_startup and startup_wrong_node_function.
   * - DR4
     - An rhigh reference resistor moves the bias current by a factor of 1.7
       over process and temperature.
     - serious
     - The beta multiplier's resistor is 0.75 kohm of rppd in series with
       2.3 kohm of rsil (+3100 ppm/K), which offsets the mobility's rise at
       -40 C; rhigh feeds the gate only. Power at ff, 1.2 V, 27 C is
       11.27 mW.
     - power row at every process and function row at every corner (wake
       bench).
   * - DR5
     - A 10 pF DC block behind 20 kohm makes the gate settle in about 1.8 us at
       ss_cold.
     - serious
     - Cin is a 2.49 pF cap_cmim absorbed in Lg, and VB carries 1.95 pF.
     - startup row at every corner (wake bench).
   * - DR6
     - With EN low and 0 dBm at the input, the undamped input loop drives M1's
       gate far beyond the 1.5 V rating.
     - serious
     - A clamp nMOS (8 x 4.5 um, about 18 ohm on, 20 fF off) holds G at VSS
       while EN is low.
     - not yet covered: the stress bench is listed in signoff/pending.
   * - DR7
     - A tank simulated without the cascode's output capacitance puts the
       model's resonance near 6.3 GHz.
     - serious
     - The model's tank parameters will be taken with the cascode attached.
     - not yet covered: the model is listed in signoff/pending.
   * - DR8
     - A noisy 50 ohm load adds about 0.15 dB to the measured NF.
     - minor
     - Source and load of the noise copy are noiseless (noisy=0), and F = 1 +
       Sv,in / (4 k T0 Rs) with T0 = 290 K.
     - nf row; tests nf-1, nf-2 and rf-1 (a 50 ohm series two-port, NF 3.01 dB)
       in tests/measure.test.
   * - DR9
     - ngspice's default fourier output stops at the ninth harmonic, far below
       the tones at harmonics 231 and 235 of 25 MHz.
     - minor
     - The iip3 and wake benches set nfreqs=256, fourgridsize=4096 and a 2 ps
       maximum step; the post script refuses a table without the harmonics.
     - tests iip3-2 to iip3-4 (a cubic source, with the worse product below
       and above) and iip3-5 (a default-grid table is refused) in
       tests/measure.test.

2. Cases from the second review
===============================

The second review worked two cases through the plan. Each was checked here by the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The benches tied VSS to ideal ground, so no bench contained the ground
       return that is common to the input and the output. The rf bench with a
       0.2 nH VSS return gave K = -0.63 near 11.9 GHz and moved the input
       resonance to 5.1 GHz (an earlier cut of the schematic, tt).
     - serious
     - The largest VSS return is specified as 0.05 nH and 0.1 ohm, and every
       bench returns both RF ports to the ground outside that return. With it,
       C2 alone let the output go negative near 10 GHz (K = 0.05), so C2
       returns through a 5 ohm rsil, and the 1 nH supply bond wire is damped by a
       10 pF snubber with 5 ohm. The match was sized again with the return.
     - rows s11 and k on the rf bench at every corner.
   * - SR2
     - At 0 dBm with EN high and VDD at 1.32 V, M2's drain swings above its
       rating. An unlisted run at ff, 1.32 V, -40 C gave 2.13 V from drain
       to source of M2 and 3.06 V peak at D (schematic).
     - serious
     - None yet. The tank impedance or a drain clamp must be chosen before the
       stress bench is built, and the gain will move with it.
     - still open: listed as stress in signoff/pending.
