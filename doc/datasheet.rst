.. ----------------------------------------------------------------------------
.. datasheet.rst  --  datasheet of the 5.8 GHz WiMAX LNA on SG13G2
.. ----------------------------------------------------------------------------

==========================================================
lau_wimax_lna: 5.725 to 5.925 GHz cascode LNA on SG13G2
==========================================================

1. Description
==============

The LNA is an inductively degenerated cascode common-source amplifier for the
5.725 to 5.925 GHz WiMAX band, supplied from 1.2 V on IHP SG13G2. The input is
matched to 50 ohm by Lg and Ls against the gate capacitance of M1, so the real
part of the input impedance comes from omega_T Ls and the series losses and not
from a resistor. M2 isolates the input from the drain tank. A beta-multiplier
bias sets the current of a replica of M1 and feeds its gate voltage to M1
through 31 kohm of rhigh. The replica's cascode MBC takes its gate from a
divider at VB + 0.6 (VDD - VB), which keeps both replica devices in saturation
from 1.08 to 1.32 V. The tank Ld resonates at the band centre, and the tapped
pair C1 and C2 transforms the 50 ohm load up to D. A pMOS clamp from D to VDD
limits the drain's crest under a strong input. Its n-well sits on D, so
that it cannot forward-bias under the tone, and its junction to the
substrate is part of the tank (section 10). EN switches the bias, and with
it the amplifier. While EN is low a clamp holds the gate of M1 at VSS and a
header opens the replica cascode's divider, so the disabled amplifier draws
less than 1 uA at every corner (0.49 uA at ff, 1.32 V, 85 C).

The amplifier has two grounds. VSS carries Ls, the bias and the substrate.
VSSO is metal only, with no substrate tie, and carries the supply decoupling
and snubber, the cascode gate capacitor CG2 and the output network's
returns. M2's gate is the cascode's AC ground, and with one shared return
it coupled the output back into M1's gate loop.

Every device except the inductors is drawn: lna_cin (the DC block Cin),
lna_cascode (M1, M2, the replica, the cascode gate, the decoupling and the
snubber), lna_bias (the reference, start-up, enable and gate feed) and
lna_output (C1, C2, their resistors and the drain clamp). The inductors Lg,
Ls, Ld and the RFOUT shunt's 2.5 nH are a model (circuit/ind_q10.spice)
placed by the SPICE levels lna_match and lna_tank, with its Q at 5.825 GHz
from the deck parameter q_ind: 10, the specification's value, unless a
table names 8 or 15. A real-number
SystemVerilog model of the whole amplifier (section 6) serves the receiver's
system simulations. Each figure below says where it comes from:

- extracted: every drawn leaf from its layout's extraction (lna_cascode from
  the merged extraction of section 10), with the inductor model, which is
  what signoff/lna.toml simulates. signoff's values.csv labels these rows
  "configured", its word for a row of a models configuration with no cell
  from its schematic.
- schematic: every leaf from its schematic (``--schematic``).
- model: the real-number model, with its parameters from block simulations
  of the extracted leaves at the same corner.

Every bench places the chip's RFIN pad outside the IP: the kit's
diodevdd_2kv and diodevss_2kv to VDD and VSS and 60 fF to VSS
(benches/pad.spice). The kit's bondpad model is an empty placeholder, so the
pad's 60 fF is an estimate. The figures assume that pad.

2. Pins
=======

The pins of the top cell ``lna`` are listed below with their voltage ranges in
operation.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Voltage range
     - Description
   * - RFIN
     - input
     - DC blocked by Cin, at most 0 dBm of RF from 50 ohm with EN high at
       the four corners of section 5 with the tone raised in steps (not at
       1.32 V with slow or typical transistors: section 3), and +10 dBm with
       EN low
     - RF input, 50 ohm, to Lg and then Cin (2.49 pF)
   * - RFOUT
     - output
     - 0 V DC (shunt of 23 ohm and 2.5 nH to VSSO)
     - RF output, 50 ohm, AC coupled by C1
   * - EN
     - input
     - 0 V to VDD
     - enable, CMOS level of VDD, high is on
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - VSS
     - ground
     - 0 V
     - input stage (Ls), bias, the pad's ESD diodes and the substrate
   * - VSSO
     - ground
     - 0 V
     - decoupling, snubber, cascode gate capacitor and the output network's
       returns; metal only, no substrate tie

VSS and VSSO must each reach the board's ground through its own return.
Joined on the chip they would couple the output into the input loop again.

3. Absolute maximum ratings
===========================

The thin-oxide devices are rated at 1.6 V on every pair (the SOA limits of the
kit's sg13_lv model cards). The table gives the limits that follow for the
pins, with the pair that sets each (stress bench, extracted: EN high from
``make stress_hold`` with the 0 dBm step held 200 ns, EN low from the CI run
of ``signoff run signoff/lna.toml``). With EN high the RF input is rated
at 0 dBm at 5.825 GHz from 50 ohm at the four corners of section 5 only,
with the tone raised in the stress bench's steps. At 1.32 V with slow or
typical transistors, a 0 dBm tone that starts at full amplitude takes VDS
of M2 above 1.6 V, and at Q 15 so does the stepped, held tone at ss,
1.32 V, -40 C (finding DS1 of the design review).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Maximum
     - Set by
   * - VDD
     - 1.6 V
     - thin-oxide rating of every device across the supply
   * - EN
     - 1.6 V
     - thin-oxide gates of the enable inverter and switches
   * - RF input at RFIN, EN high, inductors of Q 8 to 10
     - 0 dBm at 5.825 GHz from 50 ohm at the four corners of section 5,
       with the tone raised in the stress bench's steps
     - VGS of MPD, 1.546 V at ff_cold at 0 dBm (row stress_pin)
   * - RF input at RFIN, EN high, inductors of Q up to 15
     - 0 dBm at 5.825 GHz from 50 ohm at the four corners of section 5,
       with the tone raised in the stress bench's steps
     - VGS of M1, 1.577 V at ss_cold at 0 dBm (row stress_pin_q15)
   * - RF input at RFIN, EN low
     - +10 dBm at 5.825 GHz from 50 ohm
     - VGD of MC (the gate clamp), 1.462 V at ff_cold (row
       stress_en_low_10)

The stress bench (``signoff sim signoff/lna.toml stress --corner X``) steps a
5.825 GHz tone with EN high from -30 dBm through -20, -15, -10, -5 and -3 dBm,
4 ns a step after 2 ns of rest, and holds the top step, 0 dBm, for 200 ns:
over three time constants of the gate feed (RB and M1's gate, about 60 ns),
so that a drift of the bias under the tone would show. In a second run, with
EN low, it drives one level for 50 ns, five times the 10 ns in which every
pair settled with EN low in 200 ns runs at tt. It reads every pair of every MOS of lna_cascode,
lna_bias and lna_output from net voltages. The highest step with EN high is
0 dBm, so the maximum input is stated at that step. The rows stress_pin and
stress_pin_q15 hold the top step 20 ns in CI, to keep CI's time, and ``make
stress_hold`` runs the 200 ns hold at every corner at Q 10 and Q 15 as a
record: at Q 10 and at Q 15 the 20 ns and 200 ns holds gave the same
largest pair within 1 mV at every corner (note "The stress bench's held levels: run time and
time step"). The next table gives the largest pairs at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest pair, EN high, 0 dBm, Q 10
     - M1 VGS, Q 10
     - M1 VGS, Q 15 (200 ns hold)
     - Largest pair, EN low, 0 dBm
     - Largest pair, EN low, +10 dBm
   * - tt
     - VDS of M2, 1.443 V
     - 1.436 V
     - 1.481 V
     - VGD of MC, 1.268 V
     - VGD of MC, 1.372 V
   * - ss_hot
     - VGS of M1, 1.520 V
     - 1.520 V
     - 1.568 V
     - VGD of MC, 1.167 V
     - VGD of MC, 1.311 V
   * - ss_cold
     - VGS of M1, 1.529 V
     - 1.529 V
     - 1.577 V
     - VGD of MC, 1.154 V
     - VGD of MC, 1.282 V
   * - ff_cold
     - VGS of MPD, 1.546 V
     - 1.356 V
     - 1.397 V
     - VGD of MC, 1.381 V
     - VGD of MC, 1.462 V

With EN high the amplifier draws more supply current under a strong tone:
the large swing raises M1's mean drain current. The next table gives the
current into VDD before the tone and its mean over the last half of the
0 dBm hold, and the drift of M1's gate over the hold (``make stress_hold``,
extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before the tone, Q 10 (mA)
     - Under 0 dBm, Q 10 (mA)
     - Rise, Q 10
     - Under 0 dBm, Q 15 (mA)
     - M1 gate drift over the hold, Q 10 (mV)
   * - tt
     - 7.632
     - 9.616
     - 26 %
     - 9.919
     - 0.3
   * - ss_hot
     - 6.313
     - 7.213
     - 14 %
     - 7.404
     - -0.9
   * - ss_cold
     - 4.993
     - 6.611
     - 32 %
     - 6.823
     - 0.9
   * - ff_cold
     - 8.982
     - 12.116
     - 35 %
     - 12.561
     - 1.1

The supply design must allow for the rise, 35 % at ff_cold and 32 % at
ss_cold. The gate's bias does not drift under the held tone: M1's gate
moves by at most 1.1 mV over the 200 ns, and at ff_cold its mean came
within 3 mV of its final value within 4 ns of the 0 dBm step.

The drain junction of M2 reaches 2.334 V to the substrate at 0 dBm
(ff_cold), above the model card's 1.6 V but far below the process
specification's 12 V junction breakdown. No block can hold it, because every
lv nMOS has its bulk on VSS. The margin on M1's gate is least at Q 15 and
ss_cold, 0.023 V: less inductor loss raises the input's Q and so
the gate's swing at the same input. No limiter is placed at G: the design
review found no size of one that holds M1 within 1.6 V at the slow corners
without drawing more current than the gate feed supplies at the fast ones
(finding PC11 of the design review).

4. Operating conditions
=======================

The benches feed VDD through 1 nH and 0.5 ohm of bond wire and return VSS
and VSSO to the board's ground through 0.1 nH and 0.1 ohm each, with both RF
ports returned to the board's ground outside them. The inductor model takes
its Q at 5.825 GHz from the deck parameter q_ind, 10 unless a row names
another. The next table gives the least Rollett K from 0.1 to 20 GHz at
Q 10 for each return, the other held at 0.1 nH, and for both together
(``make stability_sweep``, extracted, VDD bond wire 1 nH).

.. list-table::
   :header-rows: 1

   * - Return (nH)
     - VSS swept, tt
     - VSSO swept, tt
     - both, tt
     - VSS swept, ff_cold
     - VSSO swept, ff_cold
     - both, ff_cold
   * - 0.01
     - 3.149
     - 2.929
     - 4.158
     - 2.912
     - 2.621
     - 3.758
   * - 0.05
     - 1.782
     - 4.727
     - 4.319
     - 1.752
     - 3.894
     - 3.853
   * - 0.1
     - 1.664
     - 1.664
     - 1.664
     - 1.653
     - 1.653
     - 1.653
   * - 0.2
     - 1.683
     - 1.337
     - 1.23
     - 1.681
     - 1.323
     - 1.224
   * - 0.25
     - 1.691
     - 1.303
     - 1.165
     - 1.686
     - 1.29
     - 1.161
   * - 0.3
     - 1.48
     - 1.284
     - 1.128
     - 1.27
     - 1.271
     - 1.114
   * - 0.4
     - 0.8128
     - 1.265
     - 0.6202
     - 0.553
     - 1.252
     - 0.4578
   * - 0.5
     - 0.2038
     - 1.255
     - 0.3545
     - 0.04407
     - 1.243
     - 0.2275

With the returns at 0.1 nH and Q 10, a VDD bond wire of 0.5 nH gives K
1.77 at tt and 1.761 at ff_cold, and 2 nH gives 1.618 and 1.606. The next
table gives, for each Q, the largest swept return with K above 1 from 0.1
to 20 GHz, the other return at 0.1 nH (``make stability_sweep``, which
prints it with scripts/stability_limits.tcl, extracted). The sweep's steps
are 0.01, 0.05, 0.1, 0.2, 0.25, 0.3, 0.4 and 0.5 nH, so a limit lies
between the step given and the next one.

.. list-table::
   :header-rows: 1

   * - Q of every inductor
     - VSS, tt
     - VSS, ff_cold
     - VSSO, tt and ff_cold
     - both, tt
     - both, ff_cold
   * - 8
     - 0.3 nH
     - 0.3 nH
     - 0.5 nH (largest swept)
     - 0.3 nH
     - 0.3 nH
   * - 10
     - 0.3 nH
     - 0.3 nH
     - 0.5 nH (largest swept)
     - 0.3 nH
     - 0.3 nH
   * - 15
     - 0.3 nH
     - 0.25 nH
     - 0.5 nH (largest swept)
     - 0.25 nH
     - 0.25 nH

At Q 15 with both returns at 0.3 nH, K is 0.916 at tt and 0.815 at
ff_cold, which the stretch row k_wide_q15_stretch misses (section 13). A
lossier inductor damps the loop that the returns close near 6.2 GHz, so Q 8
gives the most K. The snubber keeps the amplifier stable with returns far
better than the benches' (0.01 nH on both: K at least 2.486). The operating
conditions are summarised below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - VSS and VSSO returns to the board's ground
     - each at most 0.25 nH for inductors of Q 8 to 15, and at most 0.3 nH
       where Q is at most 10; these limits are set by K alone. The
       performance tables hold both returns at 0.1 nH, and S21 at ss_hot
       falls below the specification's 11 dB with VSSO at 0.5 nH (Q 10) and
       with both returns at 0.25 nH at Q 8
   * - VDD bond wire
     - 0.5 to 2 nH
   * - RFIN pad
     - diodevdd_2kv and diodevss_2kv to VDD and VSS, 60 fF to VSS
   * - Lg, Ls, Ld and the RFOUT shunt inductor
     - Q = 8 to 15 at 5.825 GHz, with a spiral's loss over frequency
       (``doc/plots/ind_q10_q.png`` for Q = 10); the performance tables
       are at Q = 10 unless they name another

5. Performance
==============

The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss,
1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C), with resistors and capacitors
at wcs for the slow corners and bcs for the fast one. The next table is from
the CI run of 2026-12-25 (``signoff run signoff/lna.toml`` in ``make test``,
extracted), with every inductor at Q 10.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - S21, least in band (dB)
     - 14.078
     - 12.41
     - 13.151
     - 14.778
     - at least 11
   * - NF, largest in band (dB)
     - 1.908
     - 2.468
     - 1.658
     - 1.439
     - at most 4.0 (stretch 3 at tt)
   * - S11, largest in band (dB)
     - -13.629
     - -12.372
     - -12.61
     - -14.123
     - at most -8 (stretch -10)
   * - Rollett K, least from 0.1 to 20 GHz
     - 1.664
     - 1.687
     - 1.719
     - 1.653
     - above 1
   * - abs(delta), largest from 0.1 to 20 GHz
     - 0.753
     - 0.7428
     - 0.7393
     - 0.7621
     - below 1
   * - K with 0.3 nH on both returns
     - 1.128
     - 1.132
     - 1.14
     - 1.114
     - above 1 (project row)
   * - IIP3, tones of -35 dBm at 5.775 and 5.875 GHz (dBm)
     - -6.317
     - -6.157
     - not run
     - not run
     - at least -10
   * - IIP3 from tones of -40 dBm (dBm)
     - -6.088
     - -6.092
     - not run
     - not run
     - none (figure iip3_floor_dbm)
   * - input P1dB at 5.825 GHz (dBm)
     - -19.978
     - -18.012
     - not run
     - not run
     - stretch: at least -18
   * - transient gain of a -30 dBm tone (dB)
     - 14.125
     - 12.591
     - 13.321
     - 14.934
     - at least 11
   * - EN to settled current (ns)
     - 408.44
     - 483.77
     - 682.55
     - 326.08
     - at most 1000
   * - supply power at 1.2 V, 27 C (mW)
     - 9.158
     - 7.617
     - 7.617
     - 11.15
     - at most 14
   * - supply current with EN low (uA)
     - 0.018
     - 0.031
     - 0.007
     - 0.014
     - at most 1 (project row)
   * - highest safe RF input, EN high (dBm)
     - 0
     - 0
     - 0
     - 0
     - at least 0 (project row)
   * - largest pair at 0 dBm, EN low (V)
     - 1.268
     - 1.167
     - 1.154
     - 1.381
     - at most 1.6 (project row)
   * - largest pair at +10 dBm, EN low (V)
     - 1.372
     - 1.311
     - 1.282
     - 1.462
     - at most 1.6 (project row)

The power row is taken at 1.2 V and 27 C with each corner's process, so the
two slow columns show the same run. IIP3 is specified at tt and ss_hot only.
The IM3 slope between the two levels is 3.600 at tt and 3.107 at
ss_hot, and IIP3 from tones at -40 dBm agrees with the row's figure within
0.23 dB, so the row's level is small-signal. The input P1dB comes
from the p1db bench, a 5.825 GHz tone stepped by 1 dB every 2 ns. In the
fixed-seed 30-sample mismatch run at ss_hot (extracted), all 30 samples met
the S21 and NF rows. The least S21 of a sample was 12.244 dB and the
largest NF 2.488 dB; with every inductor at Q 8 (row mismatch_q8), all 30
met them too, with S21 from 11.135 to 11.398 dB and NF from 2.746 to
2.778 dB. The input P1dB misses the stretch row's -18 dBm at tt
(-19.978 dBm; -17.963 dBm before the clamp's well was carried and the tap
retuned), and the row stays listed in signoff/pending. With EN low the IP draws 0.489 uA at ff, 1.32 V,
85 C (project row idle_ua_hot), most of it the subthreshold current of the
bias's MN2 while MP7 holds VP at VDD.

Inductor Q
----------

Every inductor (Lg, Ls, Ld and the RFOUT shunt) takes the same Q. The next
table gives the rf bench at Q 8, 10 and 15, with 0.1 nH returns where a
line names no other (``make
touchstone``, which runs ``signoff sim signoff/lna.toml rf`` at each corner
with every row's conditions, extracted). The rows s21_q8 (at least 11 dB),
k_q15 (at least 1.5) and k_wide_q15 (at least 1 with 0.25 nH returns)
hold them at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21, least in band, Q 8 (dB)
     - 12.903
     - 11.307
     - 12.025
     - 13.533
   * - S21, least in band, Q 10 (dB)
     - 14.078
     - 12.41
     - 13.151
     - 14.778
   * - S21, least in band, Q 15 (dB)
     - 15.786
     - 13.996
     - 14.774
     - 16.592
   * - S11, largest in band, Q 8 (dB)
     - -15.534
     - -13.983
     - -14.26
     - -16.248
   * - S11, largest in band, Q 10 (dB)
     - -13.629
     - -12.372
     - -12.61
     - -14.123
   * - S11, largest in band, Q 15 (dB)
     - -11.235
     - -10.332
     - -10.545
     - -11.465
   * - NF, largest in band, Q 8 (dB)
     - 2.154
     - 2.756
     - 1.874
     - 1.64
   * - NF, largest in band, Q 10 (dB)
     - 1.908
     - 2.468
     - 1.658
     - 1.439
   * - NF, largest in band, Q 15 (dB)
     - 1.567
     - 2.068
     - 1.363
     - 1.164
   * - K, least from 0.1 to 20 GHz, Q 8
     - 1.68
     - 1.703
     - 1.736
     - 1.67
   * - K, least from 0.1 to 20 GHz, Q 10
     - 1.664
     - 1.687
     - 1.719
     - 1.653
   * - K, least from 0.1 to 20 GHz, Q 15
     - 1.644
     - 1.667
     - 1.698
     - 1.631
   * - K with 0.25 nH returns, Q 15
     - 1.16
     - 1.166
     - 1.175
     - 1.155
   * - K with 0.3 nH returns, Q 10
     - 1.128
     - 1.132
     - 1.14
     - 1.114
   * - K with 0.3 nH returns, Q 15 (stretch)
     - 0.9163
     - 1.051
     - 0.9227
     - 0.8153

A higher Q raises S21 and lowers NF, and moves the input's resonance, so S11
is largest at Q 15 (-10.332 dB at ss_hot). With 0.3 nH on both returns at
Q 15, K falls below 1 at tt, ss_cold and ff_cold, which the stretch row
k_wide_q15_stretch misses (section 13).

RFIN pad
--------

The match is tuned with the pad of section 1 in place. The next table gives
the rf bench with no pad, with 30, 60 and 120 fF on the chip's VSS, and with
the 60 fF, the lower diode and the diodes' substrate returned to the board's
ground instead (``make pad_table``,
extracted, Q 10, 0.1 nH returns). The ESD diodes stay in every case but the
first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Returned to
     - S11, largest in band (dB)
     - S21, least in band (dB)
     - K, least from 0.1 to 20 GHz
   * - tt
     - none
     - -
     - -10.711
     - 13.63
     - 3.948
   * - tt
     - 30f
     - chip's VSS
     - -12.884
     - 13.953
     - 1.85
   * - tt
     - 60f
     - chip's VSS
     - -13.629
     - 14.078
     - 1.664
   * - tt
     - 120f
     - chip's VSS
     - -15.325
     - 14.315
     - 1.501
   * - tt
     - 60f
     - board's ground
     - -13.175
     - 13.841
     - 3.479
   * - ss_hot
     - none
     - -
     - -9.872
     - 12.005
     - 4.598
   * - ss_hot
     - 30f
     - chip's VSS
     - -11.783
     - 12.304
     - 1.883
   * - ss_hot
     - 60f
     - chip's VSS
     - -12.372
     - 12.41
     - 1.687
   * - ss_hot
     - 120f
     - chip's VSS
     - -13.655
     - 12.609
     - 1.515
   * - ss_hot
     - 60f
     - board's ground
     - -12.138
     - 12.241
     - 3.734
   * - ff_cold
     - none
     - -
     - -11.086
     - 14.377
     - 3.485
   * - ff_cold
     - 30f
     - chip's VSS
     - -13.291
     - 14.648
     - 1.832
   * - ff_cold
     - 60f
     - chip's VSS
     - -14.123
     - 14.778
     - 1.653
   * - ff_cold
     - 120f
     - chip's VSS
     - -15.963
     - 15.036
     - 1.495
   * - ff_cold
     - 60f
     - board's ground
     - -13.479
     - 14.469
     - 3.298

Without the pad, S11 at ss_hot is -9.872 dB, within the row's -8 dB but
not the stretch row's -10 dB, and S21 falls by 0.40 to 0.45 dB. A 120 fF pad keeps
every row, with K down to 1.495 at ff_cold. The pad returned to the board's
ground raises K above 3, because its current no longer crosses the VSS
return that Ls shares (note "K at 20 GHz and NF at tt with the RFIN pad").

Noise parameters
----------------

The next table gives the noise parameters at each corner, fitted from the
noise of the amplifier driven by seven noiseless source impedances and
checked against the rf bench's NF with 50 ohm at the same corner (``make
noise_params``, extracted; the fit's NF at 50 ohm agrees with the rf
bench's to the fourth decimal at every point). ``make touchstone`` writes the
same figures as the noise block of each corner's Touchstone file.

.. list-table::
   :header-rows: 1

   * - Corner
     - f (GHz)
     - NFmin (dB)
     - Rn (ohm)
     - Zopt (ohm)
     - NF at 50 ohm (dB)
   * - tt
     - 5.725
     - 1.7951
     - 13.258
     - 61.00 + j12.67
     - 1.8500
   * - tt
     - 5.825
     - 1.8241
     - 13.630
     - 62.53 + j10.57
     - 1.8758
   * - tt
     - 5.925
     - 1.8561
     - 14.087
     - 64.17 + j8.48
     - 1.9077
   * - ss_hot
     - 5.725
     - 2.3572
     - 16.239
     - 55.41 + j9.19
     - 2.3867
   * - ss_hot
     - 5.825
     - 2.3991
     - 16.785
     - 56.92 + j6.83
     - 2.4231
   * - ss_hot
     - 5.925
     - 2.4449
     - 17.466
     - 58.54 + j4.45
     - 2.4681
   * - ss_cold
     - 5.725
     - 1.5676
     - 10.462
     - 58.47 + j10.06
     - 1.5986
   * - ss_cold
     - 5.825
     - 1.5971
     - 10.795
     - 59.96 + j7.75
     - 1.6253
   * - ss_cold
     - 5.925
     - 1.6293
     - 11.205
     - 61.55 + j5.43
     - 1.6578
   * - ff_cold
     - 5.725
     - 1.3344
     - 10.160
     - 64.89 + j14.72
     - 1.3982
   * - ff_cold
     - 5.825
     - 1.3542
     - 10.419
     - 66.45 + j12.78
     - 1.4165
   * - ff_cold
     - 5.925
     - 1.3763
     - 10.733
     - 68.09 + j10.85
     - 1.4394

NF at 50 ohm lies within 0.065 dB of NFmin at every corner and frequency.
At tt, NFmin at 5.925 GHz is 1.856 dB, so no source match brings NF at tt
under the 1.8 dB aimed at (section 13).

The S-parameters and the noise figure at tt and at ss_hot, the corner of the
least S21 and the largest NF, are plotted below (``make plots`` and ``make
plots_corners``, extracted).

.. image:: plots/sparam_tt.png

.. image:: plots/sparam_ss_hot.png

.. image:: plots/nf_tt.png

.. image:: plots/nf_ss_hot.png

Rollett K, mu and abs(delta) from 0.1 to 60 GHz are plotted below at tt
and at ff_cold (``make stability_plot``, extracted, 0.1 nH on each return,
Q 10). Up to 20 GHz, the locked row's last point, K is least at 20 GHz
(1.664 at tt and 1.653 at ff_cold) and mu is least near 13 GHz (1.214 and
1.191). Above 20 GHz K falls towards 1 through a passive path, where the
pad's capacitance couples the input into the VSS return that Ls shares
(note "K at 20 GHz and NF at tt with the RFIN pad"): at 60 GHz K is 1.019
at tt and 1.018 at ff_cold, and mu 1.146 and 1.137. The inductor model is
fitted at 5.825 GHz and is not to be trusted far above 20 GHz, so the curve
above it shows the trend and not a rating.

.. image:: plots/stability.png

The wake-up at tt is plotted below with a -30 dBm tone at 5.825 GHz present
from the start and EN rising at 100 ns (``make wake_plot``, benches/wake_plot.sp,
extracted, run before the clamp's well was carried and the tap retuned: the
bias and its start-up are unchanged, and the row startup moved by 0.1 ns). The output envelope reaches half its final value 136.40 ns after
EN and 90 % after 251.05 ns, and the supply current stays within 5 % of its
final 7.644 mA from 405.65 ns after EN.

.. image:: plots/wake_tt.png

Touchstone files of the S-parameters from 0.1 to 20 GHz (797 points, 50 ohm)
are made by ``make touchstone``, which runs the rf bench at each corner and
writes build/touchstone/lna_CORNER.s2p with ngspice's wrs2p. They are not
committed. The target checks each file's format and that its S21 at 5.9 GHz
equals the bench's own figure (``s21_5g9_db``).
6. Real-number model
====================

``model/lna_rnm.sv`` (module ``lna_rnm``) is a behavioural SystemVerilog model
of the whole amplifier for the receiver's system simulations in Icarus
Verilog (``iverilog -g2012``). Its ports carry the complex envelope about
5.825 GHz as real in-phase and quadrature parts, in peak volts at 50 ohm. The
input is the incident wave at RFIN and the output is the voltage across the
50 ohm load, so their ratio is S21. The ports and the use of the model are in
README.md. The model runs its own sample loop at STEP_PS (10 ps by default)
and computes, for each sample:

- S21(f) = G H_in(f) H_tank(f), with G the gain at the carrier and each
  resonance the lowpass equivalent H = (1 + j 2 Q (f_c - f_0) / f_0) /
  (1 + j 2 Q (f - f_0) / f_0). The input network with M1 is one resonance
  because its input impedance is a series RLC ("The Design of Cascode, Shunt
  feedback Low Noise Amplifiers in 180nm Technology for WiMAX Applications",
  section "Cascode Common Source Amplifier", equation 1).
- A cubic between the two resonances, w = v (1 - abs(v)^2 / A^2) with A the
  input amplitude at IIP3, held at its peak above A / sqrt(3). The 1 dB
  compression then falls 9.6 dB below IIP3.
- Input-referred noise of k T0 (F - 1) per hertz at the 50 ohm input over the
  simulated bandwidth 1 / STEP_PS, from a seeded Gaussian generator.
- A wake-up after EN rises: no gain for DELAY_NS, then 1 - exp(-t / TAU_NS).

The parameters come from block simulations at each corner, never from the
amplifier's S21. The model bench (a command bench of signoff/lna.toml,
``scripts/model_bench.tcl``) runs them on the extracted leaves:

- the input stage: the drain's short-circuit current per volt of source, with
  the input network, M1 and M2 biased (``benches/model_blocks.sp``), fitted
  across the band as one resonance;
- the tank: the transimpedance from a test current at the drain to the loaded
  output, with the biased cascode and the input network attached, so that
  M2's drain capacitance detunes the tank as it does in the amplifier (same
  deck), fitted the same way;
- IIP3 from the iip3 bench's two-tone method at its lower level, NF at
  5.825 GHz from the rf bench's .noise, and the delay and time constant of the
  start-up of lna_bias alone from the bias bench's sense current (50 and 90 %
  of its final value).

The short and the test current return to the board's ground, where the load
returns, so that the shared VSS return is inside both blocks (note on the
reference node of the model's block split). The bench writes the parameters,
runs the model's testbench in Icarus, and compares the model's S21 at 5.9 GHz
with the transistors' S21 from the rf bench at the same corner. The next table
gives the parameters and the agreement at every corner (``signoff run
signoff/lna.toml``, model bench, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - GAIN_DB, gain at 5.825 GHz (dB)
     - 14.191
     - 12.660
     - 13.388
     - 15.004
   * - F_IN_HZ, input resonance (GHz)
     - 5.3415
     - 5.3628
     - 5.3213
     - 5.3270
   * - Q_IN
     - 1.399
     - 1.469
     - 1.447
     - 1.348
   * - F_TANK_HZ, tank resonance (GHz)
     - 5.8550
     - 5.7713
     - 5.7883
     - 5.9406
   * - Q_TANK
     - 4.368
     - 4.082
     - 4.185
     - 4.693
   * - IIP3_DBM (dBm)
     - -6.317
     - -6.157
     - -5.156
     - -7.200
   * - NF_DB (dB)
     - 1.876
     - 2.423
     - 1.625
     - 1.417
   * - DELAY_NS (ns)
     - 116.8
     - 142.7
     - 222.5
     - 92.2
   * - TAU_NS (ns)
     - 95.1
     - 112.3
     - 150.2
     - 76.2
   * - transconductance of the cascode (mS)
     - 46.97
     - 35.97
     - 37.94
     - 57.51
   * - tank impedance at the drain (ohm)
     - 270.7
     - 255.5
     - 262.8
     - 282.6
   * - S21 at 5.9 GHz, model (dB)
     - 14.090
     - 12.449
     - 13.189
     - 15.041
   * - S21 at 5.9 GHz, transistors (dB)
     - 14.125
     - 12.490
     - 13.228
     - 15.068
   * - difference (dB, row model at most 0.5)
     - 0.035
     - 0.041
     - 0.038
     - 0.027

The model's own S21 at 5.9 GHz is held to the specification's gain (project
row model_s21, at least 11 dB), because the receiver's simulations use it.
What the model leaves out is the output that the shared VSS return carries
while the drain is shorted, 43.8 to 45.6 dB below the signal at 5.9 GHz (figure
feed_db), against 31 dB with one shared ground.
The tank resonance sits within 0.12 GHz of the band's centre over the
corners, from 5.771 GHz at ss_hot to 5.941 GHz at ff_cold, with the clamp's
well junction on D and the tap retuned for it. The input resonance sits
near 5.32 to 5.36 GHz with a Q of about 1.4, so S21 falls slowly towards the
top of the band.

The model's testbench (``model/lna_rnm_tb.sv``) runs in every model bench and
checks the model against its parameters. Each check is printed as PASS or
FAIL, and the project row model_checks counts the failed or missing ones. The
next table lists the checks with the figures at tt (model).

.. list-table::
   :header-rows: 1

   * - Check
     - Method
     - Bound
     - tt
   * - gain
     - a -40 dBm tone at 5.825 GHz against GAIN_DB
     - 0.02 dB
     - PASS
   * - band
     - tones at 5.725, 5.9 and 5.925 GHz against the equation
     - 0.05 dB
     - PASS
   * - en_low
     - output exactly zero while EN is low
     - zero
     - PASS
   * - wake
     - half amplitude after EN against DELAY_NS + TAU_NS ln 2
     - 2 ns
     - PASS, 183.0 ns
   * - im3_slope
     - two tones 5 MHz either side, at IIP3 - 20 and - 25 dB
     - 3 +- 0.1
     - PASS
   * - iip3
     - extrapolated from IIP3 - 20 dB
     - 0.2 dB
     - PASS, -6.451 dBm
   * - p1db
     - one tone stepped to 1 dB of compression, against IIP3 - 9.6 dB
     - 0.2 dB
     - PASS, -15.938 dBm
   * - noise
     - output noise density at the carrier, 500 blocks, fixed seed
     - 5 sigma of the estimate (0.34 dB at tt)
     - PASS, 1.863 dB

A missing or garbled parameter file stops the testbench's compile, and a
parameter out of range stops its run, so the bench fails (tests/model.test).

Records too long for CI come from the model. ``make model_sweep`` steps the
input from -40 to 0 dBm at tt, with one tone at 5.825 GHz and with two tones
at 5.775 and 5.875 GHz. The two plots below are model figures at tt.

.. image:: plots/model_compression.png

.. image:: plots/model_two_tone.png

The model's input P1dB at tt is -15.9 dBm (model testbench), 9.6 dB below
its IIP3, where the transistors' one-tone P1dB is -19.978 dBm (p1db bench,
extracted). The model follows an ideal cubic, while the transistors' IM3
slope between -35 and -30 dBm per tone is 3.600 at tt (iip3 bench), so the
model's curves above
about -20 dBm are an idealisation of the transistors' intercept. A second
compression parameter is not built yet and is listed in signoff/pending.

The model's wake-up follows the start-up of the bias alone. At tt its output
reaches half amplitude 183.0 ns after EN (model testbench), while the
transistors' output envelope reaches it after 136.40 ns (section 5), because
the gain of M1 grows faster than its current. A receiver simulation that
depends on the first 300 ns after EN should allow for that difference.


7. Gain budget at ss_hot
========================

S21 at ss_hot is the tightest binding row. The next table follows it from the
first release to the extracted amplifier. The first six rows are the earlier
releases' (note on stability with a 0.1 nH return, schematic, and the drawn
release's run of record, extracted), the rest later runs of the rf bench
(extracted): the well carried as drawn then and the reshaped clamp before
the Via2 change from the runs of the note on the clamp's well, the last
four from the CI run of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Step
     - S21 at ss_hot
   * - first release, 0.05 nH return, series-R inductors
     - 12.86 dB
   * - 0.1 nH return, spiral-like inductors
     - 12.37 dB
   * - snubber, output shunt, C2 return, Ls raised
     - 12.33 dB
   * - drain clamp, C1 retuned
     - 12.22 dB
   * - replica cascode gate, bias mix, match tuned for the drawn core
     - 12.00 dB
   * - drawn release, extracted core
     - 11.95 dB
   * - second ground VSSO, no pad (VSSO edited into that extraction)
     - 12.69 dB
   * - every leaf drawn, pad, match Lg 2.9 nH and Ls 0.28 nH, no snubber
     - 12.52 dB
   * - MP3 one finger shorter, snubber back
     - 12.31 dB
   * - linear tap (C1 12.5 um, C2 16 um), RC2 about 9.5 ohm
     - 12.01 dB
   * - the clamp's 22.34 x 4.1 um n-well on D carried as ddnwpsub
     - 11.35 dB
   * - clamp as 16 fingers of 5 um (10.1 x 7.1 um well), D's route over
       VSSO, tap retuned (C1 10.5 um, C2 12.5 um, RC2 about 11.7 ohm)
     - 12.419 dB
   * - two Via2 cuts on each M1 source strip (this release)
     - 12.41 dB
   * - least of 30 mismatch samples
     - 12.244 dB
   * - every inductor at Q 8
     - 11.307 dB
   * - least of 30 mismatch samples at Q 8
     - 11.135 dB

The second ground gained about 0.7 dB, which paid for the snubber, the
pad, MP3's lower current and the damping that K of 1.5 with the pad needs.
Carrying the clamp's well cost 0.66 dB, which the smaller well and the
retuned tap won back with K kept (note "The clamp's well on D and the
margin against the inductors' Q"). The budget above the specification's
11 dB is 1.41 dB extracted and 1.24 dB for the worst mismatch sample; with
inductors of Q 8 it is 0.307 dB and 0.135 dB. The G and S bands' wire
resistance, which the extraction leaves out, would take about 0.12 dB more
(section 10).

8. Headroom
===========

Every device in the signal and bias path is held at least 50 mV above VDSAT.
The table gives VDS - VDSAT in mV from ``make headroom``, a schematic deck that
reads each device's VDS and VDSAT, at every corner and at the crossings
(ff_hot_low: ff, 1.08 V, 85 C, bcs; ss_cold_high: ss, 1.32 V, -40 C, wcs;
ss_cold_bcs and ff_cold_wcs: the passives opposite the transistors at 1.08 V
and -40 C and at 1.32 V and -40 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - M1
     - M2
     - MB
     - MBC
     - MP3
   * - tt
     - 164.0
     - 485.5
     - 139.3
     - 167.3
     - 227.6
   * - ss_hot
     - 50.4
     - 495.0
     - 78.6
     - 252.0
     - 70.5
   * - ss_cold
     - 82.4
     - 554.3
     - 88.6
     - 333.8
     - 135.1
   * - ff_cold
     - 276.8
     - 477.3
     - 201.1
     - 90.6
     - 385.3
   * - ff_hot_low
     - 53.4
     - 390.9
     - 75.8
     - 124.0
     - 98.5
   * - ss_cold_high
     - 267.7
     - 577.6
     - 199.3
     - 219.5
     - 350.5
   * - ss_cold_bcs
     - 28.7
     - 559.0
     - 62.1
     - 367.1
     - 75.1
   * - ff_cold_wcs
     - 338.7
     - 475.0
     - 231.2
     - 55.7
     - 449.6

M1 keeps only 28.7 mV at ss_cold_bcs, where the bcs resistors raise the
bias current by about a third and node X sits at 1.08 V less VGS of M2. A
wider M2 would hold it, at a cost of 1.6 dB of S21 at ss_hot, which the gain
budget at ss_hot (section 7) cannot pay. Every row still holds at that
crossing (section 9). MP3 has 38 fingers, one less than the ratio asks,
because 39 took M1 to 45.4 mV at ss_hot (note on MP3's finger count).

9. Crossings
============

Each block's shortest bench was run once at each crossing with
``make crossings`` (rf bench for the amplifier, cascode bench for
lna_cascode, bias bench for lna_bias, output bench for lna_output and cin
bench for lna_cin, extracted). The table gives the results, and every row of
the specification that these benches print holds. The stretch row
k_wide_q15_stretch misses at three of the four crossings, as at the corners
(0.833 at ss_cold_high).

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - K
     - ratio error (%)
     - t_on bias (ns)
     - RB (kohm)
     - Re Z at D (ohm)
     - Cin (ohm)
   * - ff_hot_low
     - 12.99
     - -12.188
     - 2.294
     - 1.624
     - 0.61
     - 231.51
     - 21.12
     - 239.71
     - -12.163
   * - ss_cold_high
     - 14.247
     - -14.069
     - 1.536
     - 1.72
     - 2.07
     - 649.14
     - 45.58
     - 167.52
     - -9.9639
   * - ss_cold_bcs
     - 13.275
     - -11.833
     - 1.624
     - 1.681
     - 3.74
     - 337.93
     - 27.50
     - 242.68
     - -12.169
   * - ff_cold_wcs
     - 14.43
     - -14.412
     - 1.503
     - 1.692
     - 4.14
     - 629.72
     - 45.59
     - 168.44
     - -9.9639

RB is sized for 20 kohm at bcs and 85 C, where rhigh's coefficient of
-2300 ppm/K leaves the least resistance (21.1 kohm at ff_hot_low). The
longest start-up of the bias alone is 665.1 ns, at ss_cold
(``signoff run signoff/lna_bias.toml``).

10. Drawn cells
===============

Each leaf is drawn by a short Magic Tcl script with the kit's device
generators. In lna_cascode, M2 sits directly above M1, and the replica MB is
a 3-finger unit at M1's finger width in the middle of the M1 row with two
dummies on each side, with MBC above it. The strips of M1 and M2 take their
vias at one end, so that D, X and S never run side by side on one layer over
the fingers. VSSO is a Metal5 net under the capacitors with no substrate
tie. Each of M1's source strips meets the S band with two Via2 cuts: one
cut would carry 75 % of the kit's electromigration figure at 9 mA. In
lna_bias the beta multiplier's pair and its pMOS mirror share one centroid,
MP3 split in three parts between MP1 and MP2. lna_output places the drain
clamp MCL, 16 fingers of 5 um in a 10.1 x 7.1 um n-well on D, beside C1 and
C2 with RC2 along the bottom on VSSO. lna_cin is Cin alone, its top plate (5.98 fF to VSS) on G and its
bottom plate (17.5 fF) on A. The next table gives each cell's area from its
LVS and the wiring capacitance of its extraction (``signoff run
signoff/CELL.toml``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
     - Own row
   * - lna_cin
     - 2106 um2
     - 26.6 fF
     - series reactance -12.169 ohm at ff_cold
   * - lna_cascode
     - 39303 um2
     - 676.7 fF
     - replica ratio error at most 4.45 %
   * - lna_bias
     - 5097 um2
     - 175 fF
     - start-up at most 665.1 ns
   * - lna_output
     - 1349 um2
     - 68.5 fF
     - Re Z at D from 162.5 to 247.2 ohm

.. image:: plots/layout_lna_cin.png

.. image:: plots/layout_lna_cascode.png

.. image:: plots/layout_lna_bias.png

.. image:: plots/layout_lna_output.png

In the merged extraction of lna_cascode, D to X is 19.5 fF and S to X
19.1 fF, against 50 fF each in the drawn release, and G to VSS is 56 fF, most
of it the kit cell's own (note on the wiring across the cascode).

Two things the extraction leaves out are carried by hand or stated here:

- The drain clamp's n-well on D: the kit's Magic extraction has no n-well to
  substrate junction, so lna_tank carries it as the kit's ddnwpsub from D to
  VSS with the drawn area (71.7 um2) and perimeter (34.4 um). ``make
  wells``, run by ``make test``, reads every n-well of every drawn leaf and
  fails on one that is neither on VDD nor carried in the level above within
  5 %.
- The wire resistance of the G band (Metal4, 2 um wide) and the S band
  (Metal2, 3.6 um wide) along the M1 row, 90 to 98 um long: the extraction
  is capacitance only. The design review's estimate of their effective
  series resistance is 0.58 ohm at G and 0.32 ohm at S. With those two
  resistors put in series at the top level (``signoff sim signoff/lna.toml
  rf`` on a copy of circuit/lna.spice, extracted), NF at tt rose from 1.908
  to 1.954 dB and the least S21 fell from 14.078 to 13.948 dB at tt and from
  12.410 to 12.292 dB at ss_hot; at Q 8 and ss_hot from 11.307 to 11.190 dB.
  Every row still holds with them; they are not in the signed-off netlists.

Metal5 and TopMetal1 density inside lna_cascode and lna_cin lie over the
kit's density limits, which are chip-level rules: the chip's fill and its
own density check decide them, and signoff runs no density rule on these
cells.

Magic extracts each RF transistor finger by finger, with rfmode terms on
every finger. The amplifier is signed off on the project's own netlist of
lna_cascode, in which scripts/merge_fingers.tcl merges each drawn device's
fingers back into its ng device and keeps every wiring capacitance. The next
table compares the M1 array (20 instances at 0.375 mA each, tt) from
``make ft_extracted``, run on the drawn release's core.

.. list-table::
   :header-rows: 1

   * - Netlist
     - R_g of the array
     - C_gg of the array
     - fT
   * - schematic (pre_layout = 1)
     - 3.15 ohm
     - 183.0 fF
     - 43.2 GHz
   * - schematic (pre_layout = 0)
     - 3.08 ohm
     - 115.7 fF
     - 68.3 GHz
   * - merged
     - 3.08 ohm
     - 115.7 fF
     - 68.3 GHz
   * - finger by finger
     - 2.17 ohm
     - 164.8 fF
     - 48.0 GHz

The merged netlist matches the schematic's devices exactly. The finger-by-
finger netlist would have given 30 % less gate resistance and 42 % more gate
capacitance, and so a match tuned for a device that is not there.

The layouts also pass the project's own measurement of two kit rules
(``make layout_rules``): every N+ area outside an NWell lies within 20 um of
a substrate tie, and no wide line on Metal1 to TopMetal2 is closer to its
neighbour than the wide-line spacing rules allow.

11. Changes from the 180 nm design
==================================

The sizing follows the equations of the cascode section of the reference
(scripts/size_lna.tcl, which reproduces the published Ls = 1 nH, QL = 2.67,
Lg = 2.6 nH and Cgs = 0.205 pF within 3 %). The next table gives each change
of the port with the figure that shows it.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Change
     - Reason
     - Figure
   * - Supply from 1.0 V to 1.2 V
     - keeps the cascode in saturation at 1.08 V and -40 C
     - M2 keeps at least 477 mV and M1 at least 50.4 mV above VDSAT at the
       four corners (``make headroom``, schematic)
   * - fT and the sizes that follow
     - one M1 instance reaches fT = 43 GHz at 62.5 uA/um, about five times
       the 180 nm device's 8 GHz, so Ls falls to a few hundred pH and M1 is
       sized from Cgs at the same QL
     - Ls 0.28 nH and Lg 2.9 nH against the reference's 1 nH and 2.6 nH
       (benches/ft.sp, ``make size``, schematic; the match tuned on the
       extracted leaves with the pad)
   * - Gate resistance and instance count
     - the kit's rfmode=1 card gives every instance about 63 ohm of gate
       resistance whatever its finger count, so M1 and M2 are 20 repeated
       instances
     - 3.15 ohm for the M1 array (``make ft_extracted``, schematic)
   * - Inductor loss in the sizing
     - the inductors carry Q = 10, which the reference's simulation did not,
       so Ls is sized for omega_T Ls = 50 ohm less the losses of Lg, Ls and
       the gate
     - S11 -13.629 dB and NF 1.908 dB at tt (extracted), against the
       reference's 1.85 dB with lossless inductors
   * - Bias and enable
     - the ideal gate bias became a beta multiplier with start-up and enable,
       fed through 31 kohm of rhigh, with a gate clamp and a switched replica
       divider while disabled
     - EN to settled current 408.44 ns at tt and 682.55 ns at
       ss_cold, 0.018 uA with EN low at tt (extracted)
   * - Two grounds
     - the common return coupled the output into the input loop, so the
       decoupling, the snubber, CG2 and the output's returns moved to VSSO
     - K at least 1.653 from 0.1 to 20 GHz with 0.1 nH on each return and
       1.114 with 0.3 nH on both (extracted)
   * - Tank against overstress and for linearity
     - a pMOS clamp from D to VDD, its n-well on D, holds M2 within its
       1.6 V ratings up to 0 dBm at the input at the four corners of
       section 5 (section 3), and the tap loads D below the load of the
       largest S21, which lowers the swing at D
     - every pair at most 1.546 V at 0 dBm with inductors of Q 10 and
       1.577 V at Q 15 (stress bench at the four corners, extracted), IIP3
       -6.317 dBm at tt
       (notes "IIP3 and P1dB set at the drain" and "The clamp's well on D
       and the margin against the inductors' Q")
   * - Power
     - the reference's Table 2 asks for under 4 mW while its Table 4 reports
       19.31 mW; the port is held to the specification's 14 mW
     - 9.158 mW at tt and 11.15 mW at ff, 1.2 V, 27 C (wake bench,
       extracted)

12. Verification
================

CI runs ``make test``, which builds every layout and the netlists from
source, runs the Tcl test suites, the sizing script, the project's own
layout-rule measurement and ``make wells`` (every drawn n-well on VDD or
carried in the level above), and then ``signoff run`` on each configuration
in signoff/. The next table says what each configuration checks.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks
   * - signoff/lna_cin.toml
     - DRC, LVS and extraction of lna_cin, and its series reactance at
       5.825 GHz (cin bench, -12.6 to -9.3 ohm) at the four corners
   * - signoff/lna_cascode.toml
     - DRC, LVS and extraction of lna_cascode, and the replica ratio error
       (cascode bench, at most 10 %) at the four corners on the merged
       extraction
   * - signoff/lna_bias.toml
     - DRC, LVS and extraction of lna_bias, and the start-up of the block alone
       (bias bench, at most 1000 ns) at the four corners
   * - signoff/lna_output.toml
     - DRC, LVS and extraction of lna_output, and the real part of the
       impedance at D at 5.825 GHz (output bench, 105 to 292 ohm) at the four
       corners
   * - signoff/lna.toml
     - every binding row of the specification, the main function at tt and
       at every corner, start-up, the stress rows (0 dBm held 20 ns at
       Q 10 and Q 15 with EN high, 0 and +10 dBm with EN low), K
       with widened returns at Q 10 and Q 15, S21 at Q 8, the idle current,
       the 30-sample mismatch runs at Q 10 and Q 8, and the model's
       agreement with the transistors, its own S21 and its testbench (model
       bench), on the extracted leaves

The planted faults and what catches each are listed below, from the CI run
of 2026-12-25, which took 2383 s in all (``.ci/run`` on a clean clone, 8
cores), over the 30 minutes CI aims at (row ci_time in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - lg_ls_swapped
     - the values of Lg and Ls exchanged in lna_match
     - row s11: -2.078 dB at ff_cold
   * - lg_ls_swapped_model
     - the same slip, aimed at the model
     - row model_s21: -2.846 dB at ss_hot, because the input stage's block
       response moves with the match
   * - startup_wrong_node
     - MN3's drain on VN instead of VP, in the schematic and the layout
     - row startup of lna_bias (2100 ns, the run length), row startup
       (2000 ns at tt) and row function (-19.46 dB at ss_cold) of the LNA
   * - replica_one_finger_fewer
     - the replica MB drawn with two fingers instead of three
     - LVS of lna_cascode

The crossings (section 9) were run once outside CI with ``make crossings``,
and every row that their benches print holds there.

The following are not checked, for the reasons given:

- antenna rules and metal density, which signoff runs on no cell;
- the wire resistance of the leaves, because the extraction is capacitance
  only (the G and S bands' estimate and its effect are in section 10);
- the n-well to substrate junctions, which the kit's extraction does not
  give: ``make wells`` stands in (section 10, and the 'tool:' row
  well_junction in signoff/pending);
- the inductors' layout, because the kit has no inductor model;
- the RFIN pad's own capacitance, which is an estimate, because the kit's
  bondpad model is an empty placeholder;
- IIP3 at ss_cold and ff_cold, which the specification does not name (the
  model bench measures it at every corner for its parameters: -5.156
  and -7.200 dBm);
- the model's S11, S22 and reverse gain, which it does not model, and the
  shape of NF across the band, which the model takes as flat at its value at
  5.825 GHz.

Two stretch rows miss and are listed in signoff/pending: p1db_stretch
(input P1dB at least -18 dBm; -19.978 dBm at tt) and k_wide_q15_stretch
(K above 1 with 0.3 nH returns at Q 15; 0.815 at ff_cold). Every other
stretch row is met.

13. Known limits
================

signoff/pending lists what is still open, and CI prints it:

- The kit's Magic extraction carries no n-well junction, so the drain
  clamp's well on D is in no extracted netlist; lna_tank carries it by hand
  and ``make wells`` checks that against the layout (row well_junction,
  'tool:').
- K with both returns at 0.3 nH and every inductor at Q 15 is 0.815 at
  ff_cold, 0.916 at tt and 0.923 at ss_cold, under the stretch row's 1
  (section 4). With inductors of Q above 10, keep each return under
  0.25 nH.
- IIP3 at tt is -6.317 dBm against the plan's -5 dBm target (the row's
  -10 dBm is met); the clamp's well junction costs 0.5 dB of it (note "The
  clamp's well on D and the margin against the inductors' Q").
- M1 keeps 28.7 mV above VDSAT at the crossing ss_cold_bcs, against a
  50 mV target (section 8).
- NF at tt is 1.908 dB with the pad, above the 1.8 dB aimed at; NFmin at
  5.925 GHz is 1.856 dB (section 5), so no source match reaches it.
- The gain step (pin GS) is not built yet, and neither are the model's P1dB
  parameter, its off-state feedthrough and its wake-up from the gate voltage.
- The absolute maximum RF input with EN high is 0 dBm at the four corners
  of section 5 with the tone raised in steps, with 23 mV of margin on M1's
  gate at ss_cold with inductors of Q 15; at 1.32 V with slow or typical
  transistors it does not hold (section 3).
- The bias's start-up is armed while EN is low. If the reference were to stop
  while EN stays high, it would start again only at the next rising EN.
- The model's wake-up follows the start-up of the bias alone (the sense
  current of lna_bias), not the amplifier's gain envelope (section 6).
