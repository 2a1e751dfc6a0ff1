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
through 24 kohm of rhigh. The replica's cascode MBC takes its gate from a
divider at VB + 0.6 (VDD - VB), which keeps both replica devices in saturation
from 1.08 to 1.32 V. The tank Ld resonates at the band centre, and the tapped
pair C1 and C2 transforms the 50 ohm load up to the tank's loss. A pMOS clamp
from D to VDD limits the drain's crest under a strong input. EN switches the
bias, and with it the amplifier. While EN is low a clamp holds the gate of M1
at VSS.

The core is drawn: lna_cascode (M1, M2, the replica, the cascode gate and the
supply decoupling) and lna_bias (the reference, start-up, enable and gate
feed). Lg, Ls, Ld, Cin, C1, C2 and the drain clamp stay off the core. Each
figure below says where it comes from:

- extracted: the extracted lna_cascode and lna_bias with lna_match and
  lna_tank as schematics, which is what signoff/lna.toml simulates. signoff
  marks these rows "on the schematic" because the two off-core blocks have no
  layout.
- schematic: every block from its schematic (``--schematic``).
- No figure in this release comes from a model, because the model is not
  built.

2. Pins
=======

The pins of the top cell ``lna`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, 50 ohm, AC coupled by Cin (2.49 pF)
   * - RFOUT
     - output
     - RF output, 50 ohm, AC coupled by C1
   * - EN
     - input
     - enable, 1.2 V CMOS level, high is on
   * - VDD
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - VSS
     - ground
     - ground and substrate

3. Absolute maximum ratings
===========================

The thin-oxide devices are rated at 1.6 V on every pair (the SOA limits of the
kit's sg13_lv model cards). The table gives the limits that follow for the
pins.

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
   * - RF input at RFIN, EN high
     - 0 dBm at 5.825 GHz from 50 ohm
     - VGS of M1, 1.575 V at ss_cold (stress bench, extracted)
   * - RF input at RFIN, EN low
     - 0 dBm at 5.825 GHz from 50 ohm
     - VGD of the gate clamp MC, 1.378 V at ff_cold (stress bench, extracted)

The stress bench (``signoff sim signoff/lna.toml stress --corner X``) steps a
5.825 GHz tone from -30 to 0 dBm with EN high and then drives 0 dBm with EN
low, and reads every pair of every MOS from net voltages. Its highest step is
0 dBm, so the absolute maximum input is stated at that step. The margin is
25 mV on M1's gate at ss_cold, so a higher input is not rated. The drain
junction of M2 reaches 2.36 V to the substrate at ff_cold and 0 dBm, above
the model card's 1.6 V but far below the process specification's 12 V
junction breakdown. No block can hold it, because every lv nMOS has its bulk
on VSS.

4. Operating conditions
=======================

The benches feed VDD through 1 nH and 0.5 ohm of bond wire and return VSS to
the board's ground through 0.1 nH and 0.1 ohm, with both RF ports returned to
the board's ground outside the VSS return. The VSS return is common to the
input and the output loop, and it sets the stability of the amplifier. The
next table gives the least Rollett K from 0.1 to 20 GHz against the return and
the bond wire (``make stability_sweep``, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD wire
     - VSS 0.05 nH
     - VSS 0.1 nH
     - VSS 0.2 nH
     - VSS 0.3 nH
   * - tt
     - 0.5 nH
     - 1.643
     - 1.206
     - 0.912
     - 0.707
   * - tt
     - 1 nH
     - 1.694
     - 1.249
     - 0.774
     - 0.513
   * - tt
     - 2 nH
     - 1.72
     - 1.271
     - 0.680
     - 0.024
   * - ff_cold
     - 0.5 nH
     - 1.59
     - 1.188
     - 0.791
     - -5.51
   * - ff_cold
     - 1 nH
     - 1.637
     - 1.227
     - -0.146
     - -8.35
   * - ff_cold
     - 2 nH
     - 1.66
     - 1.248
     - -1.13
     - -10

The amplifier is unconditionally stable for a VSS return of at most 0.1 nH
with any VDD bond wire from 0.5 to 2 nH. The board must keep the return at
0.1 nH or less, which needs the exposed paddle with several down-bonds or
flip-chip bumps. The operating conditions are summarised below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - VSS return to the board's ground
     - at most 0.1 nH
   * - VDD bond wire
     - 0.5 to 2 nH
   * - Lg, Ls, Ld
     - Q = 10 at 5.825 GHz, with a spiral's loss over frequency
       (``doc/plots/ind_q10_q.png``)

5. Performance
==============

The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss,
1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C), with resistors and capacitors
at wcs for the slow corners and bcs for the fast one. The next table is from
one ``signoff run signoff/lna.toml`` (extracted), with the schematic's value
beside it for the rows that extraction moved (``signoff sim signoff/lna.toml
BENCH --corner X --schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - S21, least in band (dB)
     - 13.519
     - 11.941
     - 12.642
     - 14.466
     - at least 11
   * - S21 on the schematic (dB)
     - 13.182
     - 12.001
     - 12.474
     - 13.835
     -
   * - NF, largest in band (dB)
     - 1.771
     - 2.306
     - 1.545
     - 1.329
     - at most 4.0 (stretch 3 at tt)
   * - S11, largest in band (dB)
     - -10.654
     - -11.394
     - -11.372
     - -9.963
     - at most -8 (stretch -10)
   * - S11 on the schematic (dB)
     - -18.245
     - -18.674
     - -19.718
     - -16.009
     -
   * - Rollett K, least from 0.1 to 20 GHz
     - 1.165
     - 1.214
     - 1.182
     - 1.16
     - above 1
   * - K on the schematic
     - 1.331
     - 1.407
     - 1.393
     - 1.312
     -
   * - abs(delta), largest from 0.1 to 20 GHz
     - 0.8217
     - 0.8167
     - 0.8145
     - 0.8264
     - below 1
   * - IIP3, tones at 5.775 and 5.875 GHz (dBm)
     - -6.077
     - -6.327
     - not run
     - not run
     - at least -10
   * - transient gain of a -30 dBm tone (dB)
     - 13.603
     - 12.16
     - 12.843
     - 14.447
     - at least 11
   * - EN to settled current (ns)
     - 322.95
     - 382.87
     - 538.16
     - 257.96
     - at most 1000
   * - supply power at 1.2 V, 27 C (mW)
     - 8.952
     - 7.441
     - 7.441
     - 10.91
     - at most 14
   * - highest safe RF input, EN high (dBm)
     - 0
     - 0
     - 0
     - 0
     - at least 0 (project row)
   * - largest pair at 0 dBm, EN low (V)
     - 1.266
     - 1.165
     - 1.152
     - 1.378
     - at most 1.6 (project row)

The match (Lg 2.7 nH, Ls 0.25 nH) is tuned for the extracted core, whose gate
carries about 42 fF more than the schematic's estimate, so S11 on the
schematic sits below the band's centre. The power row is taken at 1.2 V and
27 C with each corner's process, so the two slow columns show the same run.
IIP3 is specified at tt and ss_hot only, and the IM3 slope between the two
levels is 3.75 at tt and 3.11 at ss_hot. On the schematic IIP3 at tt is
-5.71 dBm. In the fixed-seed 30-sample mismatch run at ss_hot (extracted), all
30 samples met the S21 and NF rows. The least S21 of a sample was 11.795 dB
and the largest NF 2.323 dB. The S-parameters and the noise figure at tt are
plotted below (``make plots``, extracted).

.. image:: plots/sparam_tt.png

.. image:: plots/nf_tt.png

6. Gain budget at ss_hot
========================

S21 at ss_hot is the tightest binding row. The next table follows it from the
first release to the extracted amplifier. The first five rows are from the
note on stability with a 0.1 nH return and the note on overstress of the core
(rf bench at ss_hot, schematic).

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
   * - extracted core
     - 11.94 dB
   * - least of 30 mismatch samples, extracted
     - 11.80 dB

The named lever is the bias's resistor mix. Moving the beta multiplier's
resistor from 0.75 kohm of rppd and 2.3 kohm of rsil to 1.6 kohm and
1.4 kohm keeps the tt current and lowers the rise of the resistor at 85 C, so
the core current at ss_hot rises. It gained only 0.07 dB of S21 at ss_hot on
the schematic (11.93 to 12.00 dB, rf bench with the two mixes), because M1's
gain at 0.13 um grows slowly with current, and it took 10 mV of M1's headroom
at ss_hot. A larger share of rppd would take M1 below its 50 mV headroom at
ss_hot, and more current overall would do the same. The budget above 11 dB is
0.94 dB extracted and 0.80 dB for the worst mismatch sample.

7. Headroom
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
     - 166.0
     - 485.3
     - 141.3
     - 164.9
     - 229.3
   * - ss_hot
     - 52.5
     - 494.8
     - 80.5
     - 249.6
     - 72.3
   * - ss_cold
     - 84.2
     - 554.2
     - 90.1
     - 332.1
     - 136.6
   * - ff_cold
     - 278.7
     - 477.3
     - 203.1
     - 88.4
     - 386.9
   * - ff_hot_low
     - 55.3
     - 390.8
     - 78.1
     - 121.2
     - 100.6
   * - ss_cold_high
     - 269.5
     - 577.5
     - 200.9
     - 217.6
     - 351.9
   * - ss_cold_bcs
     - 30.6
     - 558.9
     - 63.9
     - 364.9
     - 76.7
   * - ff_cold_wcs
     - 340.5
     - 474.9
     - 232.8
     - 53.9
     - 451.0

M1 keeps only 30.6 mV at ss_cold_bcs, where the bcs resistors raise the bias
current by about a third and node X sits at 1.08 V less VGS of M2. A wider M2
would hold it, at a cost of 1.6 dB of S21 at ss_hot, which the budget of
the gain budget at ss_hot cannot pay. Every row still holds at that
crossing (see Crossings).

8. Crossings
============

Each block's shortest bench was run once at each crossing with
``make crossings`` (rf bench for lna_match and lna_tank, cascode bench for
lna_cascode, bias bench for lna_bias, extracted core). The table gives the
results, and every row of the specification that these benches print holds.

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
   * - ff_hot_low
     - 12.889
     - -9.213
     - 2.127
     - 1.236
     - 0.85
     - 182.4
     - 16.26
   * - ss_cold_high
     - 13.565
     - -12.146
     - 1.428
     - 1.132
     - 2.22
     - 506.9
     - 35.22
   * - ss_cold_bcs
     - 13.136
     - -9.382
     - 1.5
     - 1.227
     - 3.65
     - 265.3
     - 21.28
   * - ff_cold_wcs
     - 13.655
     - -11.828
     - 1.397
     - 1.123
     - 4.34
     - 491.2
     - 35.23

RB falls to 16.3 kohm at bcs and 85 C, below the 20 kohm of the noise
budget, because rhigh's coefficient is -2300 ppm/K. NF there is 2.13 dB. RB
is sized for 20 kohm at bcs and -40 C, where it is 21.3 kohm.

9. Drawn core
=============

The core is drawn by two Magic Tcl scripts with the kit's device generators.
In lna_cascode, M2 sits directly above M1, and the replica MB sits at the end
of the M1 row at M1's finger width and orientation between dummies, with MBC
above it. In lna_bias the beta multiplier's pair and its pMOS mirror are
common-centroid. The next table gives the cells' areas from their LVS and the
wiring capacitance of their extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - lna_cascode
     - 38047 um2
     - 628 fF
   * - lna_bias
     - 4647 um2
     - 150 fF

.. image:: plots/layout_lna_cascode.png

.. image:: plots/layout_lna_bias.png

Magic extracts each RF transistor finger by finger, with rfmode terms on
every finger. The amplifier is signed off on the project's own netlist, in
which scripts/merge_fingers.tcl merges each drawn device's fingers back into
its ng device and keeps every wiring capacitance. The next table compares the
M1 array (20 instances at 0.375 mA each, tt) from ``make ft_extracted``.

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
   * - merged, with the gate's wiring
     -
     - 225.0 fF
     - 35.1 GHz
   * - finger by finger, with the gate's wiring
     -
     - 274.0 fF
     - 28.8 GHz

The merged netlist matches the schematic's devices exactly. The finger-by-
finger netlist would have given 30 % less gate resistance and 42 % more gate
capacitance, and so a match tuned for a device that is not there. The gate's
wiring adds 109 fF, about 42 fF more than the schematic's pre_layout estimate,
which the match (Lg 2.7 nH, Ls 0.25 nH) is tuned for.

The layouts also pass the project's own measurement of two kit rules
(``make layout_rules``): every N+ area outside an NWell lies within 20 um of
a substrate tie (worst 5.96 um in lna_bias and 1.44 um in lna_cascode), and
no wide line on Metal1 to TopMetal2 is closer to its neighbour than the
wide-line spacing rules allow.

10. Changes from the 180 nm design
==================================

The sizing follows the equations of the cascode section of the reference
(scripts/size_lna.tcl, which reproduces the published Ls = 1 nH, QL = 2.67,
Lg = 2.6 nH and Cgs = 0.205 pF within 3 %). The port changed these points.

- fT of one M1 instance at 62.5 uA/um is 43 GHz (benches/ft.sp at tt), about
  five times that of the 180 nm device, so Ls falls to a few hundred pH and
  M1 is sized from Cgs at the same QL. It takes 20 repeated instances,
  because the kit's rfmode=1 card gives each instance about 63 ohm of gate
  resistance, 3.15 ohm for the array.
- Ls is sized for omega_T Ls = 50 ohm less the losses of Lg, Ls and the gate,
  because the inductors carry Q = 10, which the reference's simulation did
  not. It was raised from 0.187 to 0.25 nH for stability with the 0.1 nH
  return and for the drawn core's lower omega_T.
- The supply rises from 1.0 V to 1.2 V, which keeps the cascode in
  saturation at 1.08 V (see Headroom).
- The ideal gate bias became a beta multiplier with start-up and enable, fed
  through rhigh, with a gate clamp while disabled. Its resistor is rppd in
  series with rsil, whose +3100 ppm/K holds the current at -40 C. The replica
  has its own cascode, whose gate divider keeps it in saturation.
- The reference's Table 2 asks for under 4 mW while its Table 4 reports
  19.31 mW. The port is held to the specification's 14 mW.
- The supply snubber, the output shunt and C2's return resistor hold K above
  1 with the package leads (see Operating conditions).
- A pMOS clamp from D to VDD holds M2 within its 1.6 V ratings up to 0 dBm at
  the input, for 0.11 dB of S21 at ss_hot and about 4 dB of IIP3 (see
  Absolute maximum ratings).

11. Verification
================

CI runs ``make test``, which builds both layouts and the netlists from
source, runs the Tcl test suites, the sizing script and the project's own
layout-rule measurement, and then ``signoff run`` on each configuration in
signoff/. The next table says what each configuration checks.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks
   * - signoff/lna_cascode.toml
     - DRC, LVS and extraction of lna_cascode, and the replica ratio error
       (cascode bench, at most 10 %) at the four corners on the merged
       extraction
   * - signoff/lna_bias.toml
     - DRC, LVS and extraction of lna_bias, and the start-up of the block alone
       (bias bench, at most 1000 ns) at the four corners
   * - signoff/lna.toml
     - every binding row of the specification, the main function at tt and
       at every corner, start-up, the two stress rows and the 30-sample
       mismatch run, on the extracted core

The planted faults and what catches each are listed below, from the same
runs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - lg_ls_swapped
     - the values of Lg and Ls exchanged in lna_match
     - row s11: -2.65 dB at ff_cold
   * - startup_wrong_node
     - MN3's drain on VN instead of VP, in the schematic and the layout
     - row startup of lna_bias (2100 ns, the run length), row startup
       (2000 ns) and row function (-12.7 dB) of the LNA
   * - replica_one_finger_fewer
     - the replica MB drawn with one finger
     - LVS of lna_cascode (W = 2 in the layout against 4)

Not checked: antenna rules and metal density (signoff runs neither on these
cells), the wire resistance of the core (capacitance-only extraction, so the
gate bus's estimated 0.2 to 0.9 ohm is not simulated), the inductors' layout
(the kit has no inductor model), and the stretch row s11_stretch, which
misses at ff_cold (-9.96 dB) and gates nothing. The real-number model and its
row are not built and are listed in signoff/pending.

12. Known limits
================

- M1 keeps 30.6 mV above VDSAT at the crossing ss_cold_bcs (see Headroom).
- RB is 16.3 kohm at bcs and 85 C (see Crossings).
- The absolute maximum RF input is 0 dBm with 25 mV of margin on M1's gate at
  ss_cold (see Absolute maximum ratings).
- The bias's start-up is armed while EN is low. If the reference were to stop
  while EN stays high, it would start again only at the next rising EN.
- With EN low the gate divider of MBC still conducts from VDD through the
  replica, so the disabled amplifier does not draw zero current. The
  disabled current is not measured by any bench.
