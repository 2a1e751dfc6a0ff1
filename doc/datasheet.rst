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
through 20 kohm of rhigh. The tank Ld resonates at the band centre, and the
tapped pair C1 and C2 transforms the 50 ohm load up to the tank's loss. EN
switches the bias, and with it the amplifier; while EN is low a clamp holds the
gate of M1 at VSS.

Every figure in this document is from the schematic netlists in ngspice 45 with
the kit's models and the estimated wire loads of the top cell. Nothing is drawn
yet, so no figure is from an extracted layout, and no figure is from a model.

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

3. Operating conditions
=======================

The benches feed VDD through 1 nH and 0.5 ohm of bond wire and return VSS to
the board's ground through 0.05 nH and 0.1 ohm, with both RF ports referred to
the board's ground. The VSS return is common to the input and the output loop,
and it sets the stability of the amplifier. A return of 0.05 nH needs the
exposed paddle with several down-bonds or flip-chip bumps. With 0.1 nH, K at
tt falls to 1.09, and with 0.2 nH to 0.29 near 1.2 GHz, so the amplifier is
then potentially unstable (rf bench at tt with the return changed by hand; see
the note on the ground return in doc/notes). The inductors Lg, Ls
and Ld are outside the core and are modelled with Q = 10 at 5.825 GHz.

4. Performance at typical
=========================

The next table gives the figures at tt (1.2 V, 27 C) with the limits of the
specification. The runs are named in README.md.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt value
     - Limit
     - Source
   * - S21, least from 5.725 to 5.925 GHz
     - 14.80 dB
     - at least 11 dB
     - schematic, rf bench
   * - S11, largest in band
     - -16.59 dB
     - at most -8 dB (stretch -10 dB)
     - schematic, rf bench
   * - S22, largest in band
     - -12.73 dB
     - none
     - schematic, rf bench
   * - Noise figure, largest in band
     - 1.80 dB
     - at most 4.0 dB (stretch 3 dB)
     - schematic, rf bench (.noise)
   * - Rollett K, least from 0.1 to 20 GHz
     - 1.48
     - above 1
     - schematic, rf bench
   * - abs(delta), largest from 0.1 to 20 GHz
     - 0.996
     - below 1
     - schematic, rf bench
   * - IIP3, tones at 5.775 and 5.875 GHz
     - -5.45 dBm (IM3 slope 3.3)
     - at least -10 dBm
     - schematic, iip3 bench
   * - Transient gain of a -30 dBm tone
     - 14.72 dB
     - at least 11 dB
     - schematic, wake bench
   * - EN at 50 % to supply current settled within 5 %
     - 266.7 ns
     - at most 1000 ns
     - schematic, wake bench
   * - Supply power, enabled
     - 8.99 mW (7.49 mA)
     - at most 14 mW
     - schematic, wake bench

The S-parameters and the noise figure at tt are plotted below.

.. image:: plots/sparam_tt.png

.. image:: plots/nf_tt.png

5. Corners
==========

The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.08 V, 85 C), ss_cold (ss,
1.08 V, -40 C) and ff_cold (ff, 1.32 V, -40 C), with resistors and capacitors
at wcs for the slow corners and bcs for the fast one. The table below is from
one run of ``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - S21, least in band (dB)
     - 14.801
     - 12.858
     - 13.897
     - 15.962
     - at least 11
   * - NF, largest in band (dB)
     - 1.804
     - 2.314
     - 1.538
     - 1.358
     - at most 4.0
   * - S11, largest in band (dB)
     - -16.589
     - -20.315
     - -20.095
     - -13.457
     - at most -8
   * - Rollett K, least
     - 1.478
     - 1.69
     - 1.602
     - 1.341
     - above 1
   * - abs(delta), largest
     - 0.9958
     - 0.996
     - 0.997
     - 0.9955
     - below 1
   * - IIP3 (dBm)
     - -5.445
     - -4.862
     - not run
     - not run
     - at least -10
   * - transient gain (dB)
     - 14.724
     - 12.825
     - 13.859
     - 15.94
     - at least 11
   * - EN to settled current (ns)
     - 266.69
     - 319.51
     - 440.63
     - 210.96
     - at most 1000
   * - supply power at 1.2 V, 27 C (mW)
     - 8.991
     - 7.317
     - 7.317
     - 11.27
     - at most 14

The power row is taken at 1.2 V and 27 C with each corner's process, so the
two slow columns show the same run. IIP3 is specified at tt and ss_hot only. In the 30-sample mismatch run at
ss_hot, all 30 samples met the S21 and NF rows (the row asks for 28). The
model row is not measured, because the model is not built.

6. Changes from the 180 nm design
=================================

The sizing follows the equations of the cascode section of the reference
(scripts/size_lna.tcl, which reproduces the published Ls = 1 nH, QL = 2.67,
Lg = 2.6 nH and Cgs = 0.205 pF within 3 %). The port changed these points.

- fT of one M1 instance at 62.5 uA/um is 43 GHz (benches/ft.sp at tt), about
  five times that of the 180 nm device, so Ls falls to 0.187 nH and M1 is sized
  from Cgs at the same QL. It takes 20 repeated instances, because the kit's
  rfmode=1 card gives each instance about 63 ohm of gate resistance.
- Ls is sized for omega_T Ls = 50 ohm less the losses of Lg, Ls and the gate,
  because the inductors carry Q = 10, which the reference's simulation did not.
- The supply rises from 1.0 V to 1.2 V, which keeps the cascode in saturation
  at 1.08 V and -40 C.
- The ideal gate bias became a beta multiplier with start-up and enable, fed
  through rhigh, with a gate clamp while disabled. Its resistor is rppd in
  series with rsil, whose +3100 ppm/K holds the current at -40 C.
- The reference's Table 2 asks for under 4 mW while its Table 4 reports
  19.31 mW. The port is held to the specification's 14 mW.
- C2 returns to VSS through 5 ohm and half of the supply decoupling is a
  snubber, both for stability with the package leads (section 3).

7. Known limits
===============

- At 0 dBm with EN high and VDD at 1.32 V, the drain of M2 swings well beyond
  its 1.5 V rating (3.06 V peak at D at ff, -40 C). No stress bench or drain
  clamp is in this release.
- The bias's start-up is armed while EN is low. If the reference were to stop
  while EN stays high, it would start again only at the next rising EN.
- The real-number model and the drawn core are not built, and they are listed
  in signoff/pending.
