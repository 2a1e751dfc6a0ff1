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
     - The beta multiplier's resistor is rppd in series with rsil
       (+3100 ppm/K), which offsets the mobility's rise at -40 C. rhigh feeds
       the gates only.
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
     - stress bench, row stress_en_low at every corner (signoff/lna.toml).
   * - DR7
     - A tank simulated without the cascode's output capacitance puts the
       model's resonance near 6.3 GHz.
     - serious
     - The model's tank is taken as the transimpedance from a test current
       at the drain to the loaded output, with the biased cascode and the
       input network attached (benches/model_blocks.sp).
     - row model at every corner (model bench of signoff/lna.toml, which
       compares the model's S21 at 5.9 GHz with the transistors').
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
     - The iip3 and wake benches set nfreqs=256 and fourgridsize=4096. The
       iip3 bench has a 2 ps maximum step, and the wake bench holds its step
       near 1 ps while the tone runs by breakpoints every 5 ps. The post
       scripts refuse a table without the harmonics.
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
       rating (2.09 V from drain to source of M2 at ff_cold, stress bench,
       schematic, before the clamp).
     - serious
     - A pMOS clamp from D to VDD in lna_tank (see RV2 below).
     - stress bench, row stress_pin at every corner (signoff/lna.toml).

3. Findings of the review of the first release
==============================================

The first release was reviewed by running it, with decks written apart from
the project's benches. Each finding below is fixed or stays open with its
reason, and the last column names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - K rested on a 0.05 nH VSS return and on an inductor model whose fixed
       series loss over-damps the low frequencies. With 0.1 nH, K was 0.89
       near 1.24 GHz at ff_cold.
     - serious
     - Every bench returns VSS through 0.1 nH and 0.1 ohm. ind_q10 keeps
       Q = 10 at 5.825 GHz with a DC resistance, a skin-effect rung and a
       substrate shunt. The snubber was doubled, RFOUT has a 23 ohm rsil and
       2.5 nH shunt to VSS, C2 returns through rppd and Ls was raised. The
       steps and their cost in S21 are in the note on stability with a
       0.1 nH return.
     - rows k and delta at every corner on the extracted core;
       ``make stability_sweep`` records K for returns of 0.05 to 0.3 nH and
       bond wires of 0.5 to 2 nH at tt and ff_cold.
   * - RV2
     - M2 passed the kit's 1.6 V ratings above -13 dBm with EN high, and
       reached 2.09 V from drain to source at 0 dBm at ff_cold.
     - serious
     - A stress bench measures every pair of every MOS of the four blocks
       from net voltages. Of three recorded attempts, a pMOS clamp from D to
       VDD in lna_tank is kept. It holds every pair within 1.6 V up to 0 dBm
       at every corner, with 25 mV to spare on M1's gate at ss_cold (note on
       overstress of the core).
     - stress bench, rows stress_en_low and stress_pin at every corner
       (signoff/lna.toml).
   * - RV3
     - The replica cascode MBC was in triode at ff_cold, and M1 and MB kept
       only 41 to 67 mV above VDSAT at the slow corners.
     - serious
     - MBC's gate moved to a rhigh divider at VB + 0.6 (VDD - VB) and MBC
       was widened to 10 fingers. The beta multiplier's resistor mix moved
       towards rppd. At the crossing ss_cold_bcs M1 keeps 30.6 mV, which is
       listed in signoff/pending (note on the replica cascode in triode).
     - cascode bench, row replica of signoff/lna_cascode.toml at every corner;
       ``make headroom`` at every corner and crossing (datasheet, headroom
       table).
   * - RV4
     - The gate-feed rhigh fell to 17.9 kohm at ff_cold, below the 20 kohm
       of the noise budget.
     - minor
     - RB is 9.6 um long, 27.5 kohm at ff_cold and 21.1 kohm at the
       crossing ff, 1.08 V, 85 C with bcs resistors, the least of every
       corner and crossing.
     - bias bench prints rb_kohm at every corner (signoff/lna_bias.toml) and
       at the crossings (``make crossings``).
   * - RV5
     - One wake run took about 6 minutes at a fixed 10 ps step, which set the
       time of CI.
     - minor
     - The wake bench runs at steps of up to 1 ns until the tone, and holds
       the step near 1 ps by breakpoints while the tone runs. Its gain agrees
       with a run at twice the breakpoint density within 0.05 dB (note on the
       time step of the wake bench).
     - .ci/run prints its wall time.
   * - RV6
     - Documents stated figures that no committed run makes, and the review
       table claimed a 2 ps maximum step in the wake bench.
     - minor
     - Each figure in the datasheet and the notes names the bench or make
       target that makes it. The DR9 row above now says what each bench does.
     - ``make headroom``, ``make crossings``, ``make stability_sweep`` and
       the benches named in the datasheet.

4. Findings of the review of the drawn release
==============================================

The drawn release was reviewed by running it, with decks written apart from
the project's benches around the netlists that the sign-off simulated. Each
finding below is fixed or stays open with its reason, and the last column
names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - One shared ground left K at 1.164 with the 0.1 nH return, 0.72 with
       0.15 nH at ff_cold and negative with 0.2 nH.
     - serious
     - A second ground pin VSSO, metal only, carries the decoupling, CG2, C2's
       return and the RFOUT shunt; VSS keeps Ls, the bias and the substrate.
       The snubber, C2's return resistor and the RFOUT shunt stay, each
       because a row or a return below 0.1 nH needs it (note on the second
       ground).
     - rows k and delta with 0.1 nH on each return, project row k_wide with
       0.3 nH on both (signoff/lna.toml); ``make stability_sweep``.
   * - RV8
     - signoff marked every row of signoff/lna.toml "on the schematic",
       because lna_match and lna_tank had no layout.
     - serious
     - Cin is the drawn leaf lna_cin, and C1, C2, their resistors and the
       drain clamp are the drawn leaf lna_output. lna_match and lna_tank are
       hand-written SPICE above them with the inductors (circuit/ind_q10.spice,
       a spice include of the configuration). Each new leaf has its own
       configuration with one row on the block alone.
     - values.csv of ``signoff run signoff/lna.toml`` marks no row
       "schematic" (every cell from its layout); signoff/lna_cin.toml (series
       reactance) and signoff/lna_output.toml (drain load), each with DRC,
       LVS and extraction.
   * - RV9
     - The replica MB was a 2-finger cell at the end of the M1 row, 36.6 um
       from M1's centroid, and MP3 sat 23 um outside the mirror.
     - serious
     - MB is a 3-finger unit at M1's finger width in the middle of the M1 row,
       with dummies on both sides (ratio 20, 0.375 mA). MP3 is split in three
       and interdigitated with MP1 and MP2, whose centroids coincide (note on
       the bias mirror ratio).
     - LVS of lna_cascode and lna_bias; row replica of signoff/lna_cascode.toml;
       the layout plots.
   * - RV10
     - D to X was 50 fF, S to X 50 fF and G to VSS 60 fF in the merged
       extraction, and the match's best S11 lay above the band.
     - serious
     - The strips of M1 and M2 take their vias at one end only, so no two
       nets run side by side on one layer over the fingers: D to X is 19.5 fF
       and S to X 19.1 fF. G to VSS is 56 fF, most of it the kit cell's own.
       The match was retuned on the extracted leaves with the pad in place
       (Lg 2.9 nH, Ls 0.28 nH): S11 is at most -13.10 dB at every corner.
     - rows k, s11 and s11_stretch (extracted core, every corner).
   * - RV11
     - The model's compression is 4.3 dB optimistic, and the drain clamp
       costs about 4 dB of IIP3 (-6.08 dBm from tones at -35 dBm, -8.01 dBm
       from -30 dBm).
     - serious
     - Analysis showed the clamp's conduction setting P1dB and the swing at D
       setting IIP3. The tap was moved below the load of the largest S21 (C1
       12.5 um, C2 16 um), which gave IIP3 -3.43 dBm at tt and -4.51 dBm at
       ss_hot and P1dB -17.96 dBm at tt with 0 dBm still safe (note "IIP3 and
       P1dB set at the drain"). The model's P1dB parameter is not built yet.
     - iip3 bench (row iip3, figure iip3_floor_dbm from tones at -40 dBm),
       p1db bench (stretch row p1db_stretch at tt and ss_hot), row
       stress_pin; the model part is listed in signoff/pending.
   * - RV12
     - The model's off state is exactly zero and its wake-up is 51 ns and
       96 ns late at 50 % and 90 %.
     - serious
     - Not built yet: it comes with the model's second revision.
     - listed in signoff/pending (model_off_state, model_wake).
   * - RV13
     - The disabled amplifier drew 4.33 uA at tt and 7.71 uA at ff, 1.32 V,
       85 C, mostly through the replica cascode's gate divider.
     - minor
     - A pMOS header MPD switched by ENB (from lna_bias) opens the divider
       while EN is low.
     - project rows idle_ua at every corner and idle_ua_hot at ff, 1.32 V,
       85 C (idle bench, at most 1 uA).
   * - RV14
     - Two notes quoted figures of earlier runs as if they were the run of
       record.
     - minor
     - The stability note and the replica ratio note now say which run each
       figure comes from.
     - none beyond reading.
   * - RV15
     - RFIN had no pad in the benches.
     - minor
     - Every bench places the chip's pad at RFIN outside the IP: the kit's
       diodevdd_2kv and diodevss_2kv and 60 fF (benches/pad.spice). The pad's
       capacitance into the VSS return set K to 1.26 at 20 GHz; C2's return
       resistor of about 9.5 ohm brings it to 1.54 at ff_cold (note "K at
       20 GHz and NF at tt with the RFIN pad").
     - rows s11, nf, s21, k and stress_pin.

5. Findings of the review of the second plan change
===================================================

The plan's sections on the gain step, the split ground and the pad were
reviewed against copies of the extracted decks of record. The gain step is
not built yet, so its findings are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC6
     - Current steering alone leaves IIP3 near +1.1 dBm in low gain.
     - serious
     - Not built yet: iip3_low is at least 0 dBm, with a small matched pad
       ahead of Cin as the lever.
     - listed in signoff/pending (gain_step).
   * - PC7
     - A single switched resistor cannot hold the match and the noise.
     - serious
     - Not built yet: steering is compared with steering plus a pad.
     - listed in signoff/pending (gain_step).
   * - PC8
     - 4 of 20 instances on D puts low-gain S21 above +1 dB at ff_cold.
     - serious
     - Not built yet: about 3 of 20 on D, with a dummy drain load.
     - listed in signoff/pending (gain_step).
   * - PC9
     - The RFIN pad takes M1's gate past its rating at 0 dBm.
     - serious
     - The match retuned with the pad (Ls 0.28 nH, a lower QL) gives M1's
       VGS 1.522 V at 0 dBm at ss_cold, against 1.576 V before the pad.
     - row stress_pin at every corner (stress bench, extracted).
   * - PC10
     - A low-gain power row held to a difference of zero cannot be written.
     - minor
     - Not built yet: the wake deck will print the ratio of the two powers.
     - listed in signoff/pending (gain_step).

6. Findings of the review of the release with two grounds and of the third plan change
======================================================================================

The release with two grounds was reviewed by running it with decks written
apart from the project's benches around the netlists that the sign-off
simulated (RV16 to RV22), and the plan's section on wells on signal nets,
the inductors' Q and the input's rating by running copies of the decks with
each proposal edited in (PC11 to PC15). Each finding below is fixed or stays
open with its reason, and the last column names the test or run that covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV16
     - The drain clamp's n-well sits on D and no netlist carried it; with it
       added, k_wide fell to 0.914 at ff_cold.
     - serious
     - The well stays on D. MCL redrawn as 16 fingers of 5 um (a 10.1 x
       7.1 um well of less perimeter), carried in lna_tank as the kit's
       ddnwpsub from D to VSS with the drawn area and perimeter; D's route
       over a VSSO shield; the tap retuned (note "The clamp's well on D and
       the margin against the inductors' Q").
     - ``make wells`` in ``make test``, tested in tests/wells.test with the
       planted patch tests/faults/clamp_well_wider.patch; row k_wide at every
       corner; pending row well_junction ('tool:').
   * - RV17
     - The gain margin rested on Q = 10: S21 11.06 dB at ss_hot at Q 8, and
       24 of 30 mismatch samples met the gain row.
     - serious
     - The inductor model takes q_ind (default 10) from the deck; the rf
       bench runs at Q 8 and 15 through ``at``.
     - rows s21_q8 at every corner and mismatch_q8 (30 fixed-seed samples at
       ss_hot), rf bench, extracted.
   * - RV18
     - The stated ground-return limit held only up to Q 10: K 0.807 with
       0.3 nH returns at Q 15, ff_cold.
     - serious
     - Rows at Q 15 with 0.1 and 0.25 nH returns; the datasheet gives the
       largest return of each ground with K above 1 at Q 8, 10 and 15. The
       stretch row at 0.3 nH and Q 15 is missed (0.815 at ff_cold).
     - rows k_q15, delta_q15, k_wide_q15 and delta_wide_q15; stretch row
       k_wide_q15_stretch, listed in signoff/pending; ``make
       stability_sweep`` with tests/stability_limits.test.
   * - RV19
     - The 0 dBm rating left under 1 dB of input; the stress bench's levels
       lasted 4 ns against the gate feed's 60 ns; the supply current under a
       tone was not stated.
     - serious
     - No limiter at G (PC11). The stress bench holds its top level 200 ns,
       over three time constants of the gate feed, and runs EN low for
       50 ns, in which every pair settled in 200 ns runs at tt. It runs at
       Q 15, rates +10 dBm with EN low, and prints the supply current before
       the tone and under the top level. CI's rows hold 20 ns, which gave
       the same largest pair as the 200 ns hold within 1 mV at Q 10 and Q 15 at
       every corner; the 200 ns hold is a record (note "The stress bench's held
       levels: run time and time step").
     - rows stress_pin, stress_pin_q15, stress_en_low and stress_en_low_10
       at every corner (stress bench, extracted); ``make stress_hold``;
       tests/stress.test, with the cases stress_short_hold and
       stress_short_low refused.
   * - RV20
     - The least K sat at the sweep's last point, 20 GHz.
     - minor
     - The datasheet's stability plot runs to 60 GHz with mu, stating that
       the inductor model is not trustworthy there.
     - ``make stability_plot`` (tests/plots.test).
   * - RV21
     - The input match leant on the pad, which the datasheet did not show.
     - minor
     - A datasheet table of S11, S21 and K with no pad, 30, 60 and 120 fF,
       and 60 fF returned to the board.
     - ``make pad_table``.
   * - RV22
     - One Via2 cut per M1 source strip carried 75 % of the kit's EM figure
       at 9 mA; RC2's comment was stale; the G and S bands' resistance was
       in no run; density over the chip-level limit inside the cells.
     - minor
     - Two cuts per strip; the comment corrected; the bands' resistance and
       its effect stated in the datasheet as an estimate; density left to
       the chip and stated as the chip's.
     - DRC and LVS of ``signoff run signoff/lna_cascode.toml``; the rest
       are datasheet statements, not runs.
   * - PC11
     - A limiter at G has no size that holds across corners.
     - serious
     - No limiter: high gain stays rated 0 dBm, also at Q 15; +10 dBm
       rated with EN low. The low-gain stretch row stress_pin_low_10 comes
       with the gain step.
     - rows stress_pin, stress_pin_q15 and stress_en_low_10; stress_pin_low_10
       listed in signoff/pending (gain_step).
   * - PC12
     - An nMOS drain clamp breaks the 1.6 V rating by construction.
     - serious
     - Not taken: MCL stays a pMOS with its well on D.
     - MCL's pairs in rows stress_pin and stress_en_low_10 (stress bench).
   * - PC13
     - The clamp's well on VDD forward-biases D to the well.
     - serious
     - Not taken: the well stays on D, carried as a diode in lna_tank.
     - ``make wells``; rows k_wide and p1db_stretch.
   * - PC14
     - The cheapest S21 lever (a centred tank) lowers K.
     - serious
     - Every lever was run against the K rows at Q 10 and Q 15 and S21 at
       Q 8, each attempt recorded (note "The clamp's well on D and the
       margin against the inductors' Q"); k_wide_q15 at 0.25 nH, with
       0.3 nH as a stretch row.
     - rows s21_q8, k_wide, k_wide_q15; stretch row k_wide_q15_stretch.
   * - PC15
     - The gain step spends the new rows' margins.
     - serious
     - The aims of 11.3 dB for s21_q8 at ss_hot and 1.55 for k_q15 are met
       on the extracted leaves with little to spare on the first; the gain
       step is not built yet.
     - rows s21_q8 and k_q15; gain_step listed in signoff/pending.

7. Datasheet statements corrected after the release
===================================================

Runs at conditions inside the datasheet's operating range that no run of
record covers (1.32 V with slow or typical transistors, and ground returns
above 0.1 nH for S21), read from the finding's record and not repeated
here, showed two datasheet statements broader than the circuit. Both are
corrected in words.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS1
     - EN-high 0 dBm rating failed on M2's VDS at 1.32 V, slow or typical;
       return limits from K alone let S21 at ss_hot fall below 11 dB.
     - serious
     - Narrowed in words in the datasheet.
     - No run.
