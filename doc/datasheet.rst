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
pair C1 and C2 transforms the 50 ohm load up to the tank's loss. A pMOS clamp
from D to VDD limits the drain's crest under a strong input. EN switches the
bias, and with it the amplifier. While EN is low a clamp holds the gate of M1
at VSS.

The core is drawn: lna_cascode (M1, M2, the replica, the cascode gate and the
supply decoupling) and lna_bias (the reference, start-up, enable and gate
feed). Lg, Ls, Ld, Cin, C1, C2 and the drain clamp stay off the core. A
real-number SystemVerilog model of the whole amplifier (section 6) serves the
receiver's system simulations. Each figure below says where it comes from:

- extracted: the extracted lna_cascode and lna_bias with lna_match and
  lna_tank as schematics, which is what signoff/lna.toml simulates. signoff
  marks these rows "on the schematic" because the two off-core blocks have no
  layout.
- schematic: every block from its schematic (``--schematic``).
- model: the real-number model, with its parameters from block simulations
  of the extracted core at the same corner.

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
     - DC blocked by Cin, at most 0 dBm of RF from 50 ohm
     - RF input, 50 ohm, AC coupled by Cin (2.49 pF)
   * - RFOUT
     - output
     - 0 V DC (shunt of 23 ohm and 2.5 nH to VSS)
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
     - ground and substrate, returned through at most 0.1 nH

3. Absolute maximum ratings
===========================

The thin-oxide devices are rated at 1.6 V on every pair (the SOA limits of the
kit's sg13_lv model cards). The table gives the limits that follow for the
pins, with the pair that sets each.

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
     - VGS of M1, 1.576 V at ss_cold (stress bench, extracted)
   * - RF input at RFIN, EN low
     - 0 dBm at 5.825 GHz from 50 ohm
     - VGD of the gate clamp MC, 1.378 V at ff_cold (stress bench, extracted)

The stress bench (``signoff sim signoff/lna.toml stress --corner X``) steps a
5.825 GHz tone from -30 to 0 dBm with EN high and then drives 0 dBm with EN
low, and reads every pair of every MOS from net voltages. Its highest step is
0 dBm, so the absolute maximum input is stated at that step. The margin is
24 mV on M1's gate at ss_cold, so a higher input is not rated. The drain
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
     - 1.458
     - 1.11
     - 0.8657
     - -0.5401
   * - tt
     - 1 nH
     - 1.514
     - 1.164
     - 0.6835
     - -2.816
   * - tt
     - 2 nH
     - 1.541
     - 1.191
     - 0.5984
     - -5.702
   * - ff_cold
     - 0.5 nH
     - 1.431
     - 1.11
     - -0.617
     - -8.351
   * - ff_cold
     - 1 nH
     - 1.482
     - 1.159
     - -4.653
     - -11.38
   * - ff_cold
     - 2 nH
     - 1.507
     - 1.096
     - -7.576
     - -13.95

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
rf --corner X --schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - S21, least in band (dB)
     - 13.524
     - 11.947
     - 12.646
     - 14.473
     - at least 11
   * - S21 on the schematic (dB)
     - 13.189
     - 12.007
     - 12.479
     - 13.842
     -
   * - NF, largest in band (dB)
     - 1.764
     - 2.299
     - 1.541
     - 1.323
     - at most 4.0 (stretch 3 at tt)
   * - S11, largest in band (dB)
     - -10.641
     - -11.379
     - -11.362
     - -9.95
     - at most -8 (stretch -10)
   * - S11 on the schematic (dB)
     - -18.183
     - -18.603
     - -19.657
     - -16.002
     -
   * - Rollett K, least from 0.1 to 20 GHz
     - 1.164
     - 1.212
     - 1.181
     - 1.159
     - above 1
   * - K on the schematic
     - 1.329
     - 1.404
     - 1.391
     - 1.311
     -
   * - abs(delta), largest from 0.1 to 20 GHz
     - 0.8217
     - 0.8167
     - 0.8145
     - 0.8264
     - below 1
   * - IIP3, tones at 5.775 and 5.875 GHz (dBm)
     - -6.081
     - -6.331
     - not run
     - not run
     - at least -10
   * - transient gain of a -30 dBm tone (dB)
     - 13.609
     - 12.165
     - 12.848
     - 14.454
     - at least 11
   * - EN to settled current (ns)
     - 412.7
     - 488.25
     - 687.95
     - 329.78
     - at most 1000
   * - supply power at 1.2 V, 27 C (mW)
     - 8.951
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
     - 1.164
     - 1.152
     - 1.378
     - at most 1.6 (project row)

The match (Lg 2.7 nH, Ls 0.25 nH) is tuned for the extracted core, whose gate
carries about 42 fF more than the schematic's estimate, so S11 on the
schematic sits below the band's centre. The power row is taken at 1.2 V and
27 C with each corner's process, so the two slow columns show the same run.
IIP3 is specified at tt and ss_hot only, and the IM3 slope between the two
levels is 3.76 at tt and 3.11 at ss_hot. In the fixed-seed 30-sample mismatch
run at ss_hot (extracted), all 30 samples met the S21 and NF rows. The least
S21 of a sample was 11.800 dB and the largest NF 2.316 dB.

The S-parameters and the noise figure at tt and at ss_hot, the corner of the
least S21 and the largest NF, are plotted below (``make plots``, extracted).

.. image:: plots/sparam_tt.png

.. image:: plots/sparam_ss_hot.png

.. image:: plots/nf_tt.png

.. image:: plots/nf_ss_hot.png

Rollett K and abs(delta) from 0.1 to 20 GHz are plotted below at tt and at
ff_cold, the corner of the least K (``make stability_plot``, extracted). K is
least in the band, 1.164 at 5.2 GHz at tt and 1.159 at 5.325 GHz at ff_cold.

.. image:: plots/stability.png

The wake-up at tt is plotted below with a -30 dBm tone at 5.825 GHz present
from the start and EN rising at 100 ns (``make wake_plot``, benches/wake_plot.sp,
extracted). The output envelope reaches half its final value 131.1 ns after
EN and 90 % after 240.3 ns, and the supply current stays within 5 % of its
final 7.455 mA from 409 ns after EN.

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
``scripts/model_bench.tcl``) runs them on the extracted core:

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
     - 13.686
     - 12.205
     - 12.890
     - 14.560
   * - F_IN_HZ, input resonance (GHz)
     - 5.2461
     - 5.2912
     - 5.2500
     - 5.2104
   * - Q_IN
     - 1.210
     - 1.278
     - 1.262
     - 1.158
   * - F_TANK_HZ, tank resonance (GHz)
     - 5.8034
     - 5.7166
     - 5.7418
     - 5.8815
   * - Q_TANK
     - 3.735
     - 3.932
     - 4.025
     - 3.591
   * - IIP3_DBM (dBm)
     - -6.081
     - -6.331
     - -5.011
     - -6.163
   * - NF_DB (dB)
     - 1.737
     - 2.260
     - 1.512
     - 1.303
   * - DELAY_NS (ns)
     - 115.4
     - 140.3
     - 219.5
     - 91.4
   * - TAU_NS (ns)
     - 95.7
     - 113.0
     - 151.0
     - 76.6
   * - transconductance of the cascode (mS)
     - 44.92
     - 34.39
     - 36.20
     - 55.05
   * - tank impedance at the drain (ohm)
     - 270.6
     - 271.5
     - 281.0
     - 267.4
   * - S21 at 5.9 GHz, model (dB)
     - 13.541
     - 11.948
     - 12.652
     - 14.498
   * - S21 at 5.9 GHz, transistors (dB)
     - 13.574
     - 12.034
     - 12.728
     - 14.493
   * - difference (dB, row model at most 0.5)
     - 0.033
     - 0.086
     - 0.075
     - 0.004

The model's own S21 at 5.9 GHz is held to the specification's gain (project
row model_s21, at least 11 dB), because the receiver's simulations use it.
What the model leaves out is the output that the shared VSS return carries
while the drain is shorted, 31 dB below the signal at 5.9 GHz (figure feed_db).
The tank resonance sits 0.08 to 0.11 GHz below the band's centre at the slow
corners, whose capacitors are at wcs, and the input resonance sits near
5.2 GHz with a Q of about 1.2, so the input network's gain falls slowly
across the band.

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
     - PASS, 181.9 ns
   * - im3_slope
     - two tones 5 MHz either side, at IIP3 - 20 and - 25 dB
     - 3 +- 0.1
     - PASS
   * - iip3
     - extrapolated from IIP3 - 20 dB
     - 0.2 dB
     - PASS, -6.214 dBm
   * - p1db
     - one tone stepped to 1 dB of compression, against IIP3 - 9.6 dB
     - 0.2 dB
     - PASS, -15.703 dBm
   * - noise
     - output noise density at the carrier, 500 blocks, fixed seed
     - 5 sigma of the estimate (0.32 dB at tt)
     - PASS, 1.717 dB

A missing or garbled parameter file stops the testbench's compile, and a
parameter out of range stops its run, so the bench fails (tests/model.test).

Records too long for CI come from the model. ``make model_sweep`` steps the
input from -40 to 0 dBm at tt, with one tone at 5.825 GHz and with two tones
at 5.775 and 5.875 GHz. The two plots below are model figures at tt.

.. image:: plots/model_compression.png

.. image:: plots/model_two_tone.png

The model's input P1dB at tt is -15.7 dBm, 9.6 dB below its IIP3, and its
output is held at -0.7 dBm above about -11 dBm by the cubic's peak. The model
follows an ideal cubic, while the transistors' IM3 slope between -35 and
-30 dBm per tone is 3.76 at tt (iip3 bench), so the model's curves above
about -20 dBm are an idealisation of the transistors' intercept.

The model's wake-up follows the start-up of the bias alone. At tt its output
reaches half amplitude 181.9 ns after EN (model testbench), while the
transistors' output envelope reaches it after 131.1 ns (section 5), because
the gain of M1 grows faster than its current. A receiver simulation that
depends on the first 300 ns after EN should allow for that difference.

7. Gain budget at ss_hot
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
     - 11.95 dB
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
0.95 dB extracted and 0.80 dB for the worst mismatch sample.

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
     - 55.7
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
would hold it, at a cost of 1.6 dB of S21 at ss_hot, which the gain budget
at ss_hot (section 7) cannot pay. Every row still holds at that crossing
(section 9).

9. Crossings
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
     - 12.897
     - -9.189
     - 2.115
     - 1.233
     - 0.85
     - 231.4
     - 21.12
   * - ss_cold_high
     - 13.569
     - -12.138
     - 1.424
     - 1.131
     - 2.22
     - 650.4
     - 45.58
   * - ss_cold_bcs
     - 13.144
     - -9.362
     - 1.493
     - 1.225
     - 3.65
     - 336.2
     - 27.50
   * - ff_cold_wcs
     - 13.659
     - -11.823
     - 1.393
     - 1.122
     - 4.34
     - 631.2
     - 45.59

RB is sized for 20 kohm at bcs and 85 C, where rhigh's coefficient of
-2300 ppm/K leaves the least resistance (21.1 kohm at ff_hot_low). The
longest start-up of the bias alone is 664.6 ns, at ss_cold
(``signoff run signoff/lna_bias.toml``).

10. Drawn core
==============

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
     - M2 keeps at least 477 mV and M1 at least 52.5 mV above VDSAT at the
       four corners (``make headroom``, schematic)
   * - fT and the sizes that follow
     - one M1 instance reaches fT = 43 GHz at 62.5 uA/um, about five times
       the 180 nm device's 8 GHz, so Ls falls to a few hundred pH and M1 is
       sized from Cgs at the same QL
     - Ls 0.25 nH and Lg 2.7 nH against the reference's 1 nH and 2.6 nH
       (benches/ft.sp, ``make size``, schematic)
   * - Gate resistance and instance count
     - the kit's rfmode=1 card gives every instance about 63 ohm of gate
       resistance whatever its finger count, so M1 and M2 are 20 repeated
       instances
     - 3.15 ohm for the M1 array (``make ft_extracted``, schematic)
   * - Inductor loss in the sizing
     - the inductors carry Q = 10, which the reference's simulation did not,
       so Ls is sized for omega_T Ls = 50 ohm less the losses of Lg, Ls and
       the gate
     - S11 -10.64 dB and NF 1.76 dB at tt (extracted), against the
       reference's 1.85 dB with lossless inductors
   * - Bias and enable
     - the ideal gate bias became a beta multiplier with start-up and enable,
       fed through 31 kohm of rhigh, with a gate clamp while disabled; its
       resistor is rppd in series with rsil, whose +3100 ppm/K holds the
       current at -40 C
     - EN to settled current 413 ns at tt and 688 ns at ss_cold (extracted);
       core current 4.87 to 8.79 mA over the corners (wake bench)
   * - Stability repairs
     - the VSS return is common to the input and output loops; a supply
       snubber, an output shunt and C2's return resistor damp them
     - K at least 1.159 from 0.1 to 20 GHz at every corner with a 0.1 nH
       return (extracted)
   * - Tank against overstress
     - a pMOS clamp from D to VDD holds M2 within its 1.6 V ratings up to
       0 dBm at the input
     - every pair at most 1.576 V at 0 dBm (stress bench, extracted), for
       0.11 dB of S21 at ss_hot and about 4 dB of IIP3 (note on overstress of
       the core)
   * - Power
     - the reference's Table 2 asks for under 4 mW while its Table 4 reports
       19.31 mW; the port is held to the specification's 14 mW
     - 8.95 mW at tt and 10.91 mW at ff, 1.2 V, 27 C (wake bench, extracted)

12. Verification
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
       at every corner, start-up, the two stress rows, the 30-sample
       mismatch run, and the model's agreement with the transistors, its own
       S21 and its testbench (model bench), on the extracted core

The planted faults and what catches each are listed below, from the same
runs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - lg_ls_swapped
     - the values of Lg and Ls exchanged in lna_match
     - row s11: -2.64 dB at ff_cold
   * - lg_ls_swapped_model
     - the same slip, aimed at the model
     - row model_s21: the model's S21 at 5.9 GHz falls to -1.34 dB at
       ss_hot, because the input stage's block response moves with the match
   * - startup_wrong_node
     - MN3's drain on VN instead of VP, in the schematic and the layout
     - row startup of lna_bias (2100 ns, the run length), row startup
       (2000 ns) and row function (-12.85 dB) of the LNA
   * - replica_one_finger_fewer
     - the replica MB drawn with one finger
     - LVS of lna_cascode (W = 2 in the layout against 4)

In the fixed-seed mismatch run (30 samples at ss_hot, extracted) all 30
samples met the S21 and NF rows, against 28 required. The crossings (section
9) were run once outside CI with ``make crossings``, and every row that their
benches print holds there.

The following are not checked, for the reasons given:

- antenna rules and metal density, which signoff runs on neither cell;
- the wire resistance of the core, because the extraction is capacitance
  only, so the gate bus's estimated 0.2 to 0.9 ohm is not simulated;
- the inductors' layout, because the kit has no inductor model;
- IIP3 at ss_cold and ff_cold, which the specification does not name (the
  model bench measures it at every corner for its parameters: -5.01 and
  -6.16 dBm);
- the current drawn while EN is low, which no bench measures;
- the model's S11, S22 and reverse gain, which it does not model, and the
  shape of NF across the band, which the model takes as flat at its value at
  5.825 GHz.

The stretch row s11_stretch misses at ff_cold (-9.95 dB) and gates nothing.

13. Known limits
================

- M1 keeps 30.6 mV above VDSAT at the crossing ss_cold_bcs, against a 50 mV
  target (section 8). It is listed in signoff/pending with the attempts of
  the note on the replica cascode in triode.
- The absolute maximum RF input is 0 dBm with 24 mV of margin on M1's gate
  at ss_cold (section 3).
- The bias's start-up is armed while EN is low. If the reference were to stop
  while EN stays high, it would start again only at the next rising EN.
- With EN low the gate divider of MBC still conducts from VDD through the
  replica, so the disabled amplifier does not draw zero current.
- The model's wake-up follows the bias's start-up (the sense current of
  lna_bias alone), not the amplifier's gain envelope (section 5).
