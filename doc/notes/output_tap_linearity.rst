.. ----------------------------------------------------------------------------
.. output_tap_linearity.rst  --  IIP3 and P1dB set at the drain
.. ----------------------------------------------------------------------------

IIP3 and P1dB set at the drain
==============================

1. Design
---------

The drain tank is Ld (1.8 nH) with the tap C1 and C2 of lna_output, which
transforms the 50 ohm load up to D. The drain clamp MCL (sg13_lv_pmos,
80 um, 40 fingers) holds M2 within its 1.6 V ratings at 0 dBm. With C1 at
11.6 um and C2 at 20.5 um the tap loaded D with more than the load of the
largest S21, and IIP3 at tt was -7.04 dBm against the aim of -5 dBm. The tap
is now C1 12.5 um and C2 16 um.

2. Cause
--------

Every run in this section is at tt with every leaf from its extraction. The
iip3 and p1db decks of ``signoff sim signoff/lna.toml BENCH --corner tt
--samples 0`` were copied and rerun with the cards of lna_output changed in
the copy only. The table gives the figures of each run.

==============================  ==========  ==========  ==========  ===========
Change to MCL or D              IIP3 at     IIP3 at     IIP3 at     Input P1dB
                                -35 dBm     -30 dBm     -40 dBm
==============================  ==========  ==========  ==========  ===========
none                            -7.04 dBm   -9.54 dBm   -6.98 dBm   -20.71 dBm
MCL replaced by 49 fF           -5.73 dBm   -6.79 dBm   -5.65 dBm   -17.85 dBm
MCL removed, tank detuned       -4.25 dBm   -4.86 dBm   -4.20 dBm   (not run)
49 fF, and 660 ohm D to VDD     -2.70 dBm   -3.02 dBm   -2.61 dBm   (not run)
==============================  ==========  ==========  ==========  ===========

The 49 fF is the capacitance of the extracted MCL at D at 5.825 GHz. It
changes by less than 5 % from 0.9 to 1.6 V at D, so the clamp's capacitance
is nearly linear. Its current is exponential in the crest above VDD: 3.4 uA at
0.3 V, 46 uA at 0.4 V and 1.05 mA at 0.6 V (DC sweep of the extracted MCL).

The clamp's conduction sets P1dB. A one-tone run at -20 dBm put the crest of
D at 1.79 V, 0.59 V above VDD, and the gain 1.33 dB below its small-signal
value. With the linear 49 fF in its place the gain fell 0.50 dB at -20 dBm,
and P1dB rose by 2.85 dB. In that run the trough of D took M2's VDS to
0.19 V at -20 dBm, below its VDSAT of 0.26 V at rest, and X fell to 0.26 V
at -18 dBm, so M2 in triode and then M1 set P1dB once the clamp is linear.

The clamp costs IIP3 only where the envelope of two -30 dBm tones lifts D
about 0.45 V above VDD. At -35 dBm its share is 1.3 dB. The rest of the
IM3 scales with the swing at D: the 660 ohm across the tank lowered the
gain by 3.08 dB and raised IIP3 by 3.04 dB. IIP3 is therefore set on the
drain side of the cascode and not by M1's input, and a lower load at D
raises it in step.

3. Fix
------

C2 was made smaller, so that the 50 ohm is transformed up less, and C1
larger to keep the tank in band. Re Z at D at 5.825 GHz fell from 201.4 to
141.6 ohm at tt (output bench of ``signoff run signoff/lna_output.toml``,
extracted, with the earlier capacitors set back in a copy of the netlist for
the first figure). Because the earlier tap loaded D with more than the load of the
largest S21, S21 rose by 0.22 dB while the swing at D fell by 2.3 dB. The
clamp is unchanged. The table compares the two taps, each with every leaf
from its extraction (``signoff sim signoff/lna.toml BENCH --corner X
--samples 0``).

=========================  ======  ====================  ====================
Figure                     Corner  C1 11.6 um, C2 20.5   C1 12.5 um, C2 16
=========================  ======  ====================  ====================
IIP3, -35 dBm tones        tt      -7.04 dBm             -4.02 dBm
IIP3, -35 dBm tones        ss_hot  -7.38 dBm             -4.72 dBm
IIP3, -40 dBm tones        tt      -6.98 dBm             -4.24 dBm
IIP3, -40 dBm tones        ss_hot  (not run)             -4.69 dBm
Input P1dB                 tt      -20.71 dBm            -18.25 dBm
S21, least in band         tt      14.20 dB              14.43 dB
S21, least in band         ss_hot  12.52 dB              12.53 dB
NF, largest in band        tt      1.90 dB               1.90 dB
NF, largest in band        ss_hot  2.47 dB               2.47 dB
S11, largest in band       tt      -13.7 dB              -15.2 dB
S11, largest in band       ss_hot  -12.2 dB              -13.2 dB
Rollett K                  tt      1.264                 1.283
Rollett K                  ss_hot  1.275                 1.293
K, 0.3 nH returns          all     1.058 (ff_cold)       1.056 (ff_cold)
Re Z at D, output bench    ss_hot  160.0 ohm             123.2 ohm
=========================  ======  ====================  ====================

The stress bench keeps 0 dBm at every corner. The next table gives the
largest pair at 0 dBm and M2's VDS there with the new tap.

=========  ==============  ===========================  ===============
Corner     pin_safe_dbm    Largest pair at 0 dBm        M2 VDS, 0 dBm
=========  ==============  ===========================  ===============
tt         0 dBm           MPD VGS 1.443 V              1.403 V
ss_hot     0 dBm           M1 VGS 1.517 V               1.335 V
ss_cold    0 dBm           M1 VGS 1.521 V               1.461 V
ff_cold    0 dBm           MPD VGS 1.568 V              1.412 V
=========  ==============  ===========================  ===============

M2's VDS at 0 dBm fell by 55 mV at ss_cold (1.516 to 1.461 V) and by
34 mV at ff_cold (1.446 to 1.412 V). The largest pair at ff_cold is the divider
header MPD, whose VGS follows VDD and its bounce on the bond wire. It rose
from 1.556 to 1.568 V there. The earlier tap's figure at ff_cold comes
from the stress deck with the two capacitors set back in the extracted
netlist, not from a separate extraction.

A tap of C1 13 um and C2 14 um gave IIP3 of -2.86 dBm at tt but S21 of
12.26 dB at ss_hot, below the 12.5 dB that the current tap keeps
(capacitors resized in a copy of the extracted netlist). It was not
adopted, and its stress run was not made. Supply power was not rerun, since
the tap carries no DC current.
