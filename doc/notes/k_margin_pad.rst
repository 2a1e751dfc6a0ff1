.. ----------------------------------------------------------------------------
.. k_margin_pad.rst  --  K at 20 GHz and NF at tt with the RFIN pad
.. ----------------------------------------------------------------------------

K at 20 GHz and NF at tt with the RFIN pad
==========================================

1. Cause of the low K
---------------------

With the RFIN pad in every bench, the least K from 0.1 to 20 GHz is 1.264 at
tt and 1.257 at ff_cold, both at 20 GHz (rf bench, extracted leaves). At
20 GHz the amplifier has no gain left and S21 and S12 are almost equal
(-11.0 dB and -11.4 dB at tt), so K is set by a passive path. The pad's
60 fF, its ESD diodes and the 60 fF of the RFIN route (Cw_rfin) put about
175 fF from RFIN into VSS. Their current crosses the 0.1 nH VSS return, which
is also the reference of the output's shunt parasitics (the substrate under
CDEC and CG2, Cw_rfout, the drain's junctions). That path is nearly lossless,
so K stays close to 1.

The table gives the least K at tt after one change to a copy of the rf deck
(ngspice on the signoff run folder, extracted leaves, 0.1 nH returns).

========================================  =======  =============  =============
Change (diagnosis only)                   K        S21 at 20 GHz  S12 at 20 GHz
========================================  =======  =============  =============
none                                      1.264    -11.03 dB      -11.40 dB
pad returned to the board's ground        2.253    -18.67 dB      -20.52 dB
pad's 60 fF removed                       1.525    -13.68 dB      -14.62 dB
Cw_rfin to the board's ground             1.525    -15.09 dB      -16.02 dB
Cw_rfin to VSSO                           1.388    -14.49 dB      -15.58 dB
Cw_rfout to VSSO                          1.280    -9.76 dB       -10.17 dB
substrate coupling VSS to VSSO grounded   1.285    -9.85 dB       -10.17 dB
C2's return resistor 3.1 to 8 ohm         1.514    -11.44 dB      -11.64 dB
========================================  =======  =============  =============

No single output parasitic dominates. Damping the output shunt (C2 and its
return resistor) raises K by adding loss to the path, and costs 0.3 dB of
S21 at tt.

Note that the VSS return also damps the input near 1.4 GHz. With the VSS
return at 0.05 nH and VSSO at 0.1 nH, \|S11\| reaches 1.003 at 1.4 GHz and K
is -2.66 at tt. With both returns at 0.001 nH K is -42. The benches hold
both returns at 0.1 nH or 0.3 nH, so no row sees it.

2. Noise at tt
--------------

NF at 5.925 GHz is 1.898 dB (F - 1 = 0.548), from ``.noise`` with the
contribution of every device (extracted leaves). The table gives each
group's share of F - 1.

===================================  ========  =======
Source                               F - 1     Share
===================================  ========  =======
Lg (2.9 nH, Q = 10)                  0.240     43.8 %
M1 array                             0.192     35.0 %
M2 array                             0.047     8.6 %
lna_bias (ENB inverter 0.020, RB)    0.028     5.0 %
Ld                                   0.019     3.5 %
Ls                                   0.011     2.0 %
lna_output, LO, Cin, pad diodes      0.008     1.5 %
===================================  ========  =======

The ENB inverter's NMOS (1 um) holds ENB low through its channel resistance,
and its noise reaches G through the gate-drain capacitance of the 36 um gate
clamp. 1 pF from ENB to VSS removes it (NF 1.829 dB). Within Lg, the series
loss is 0.190 and the substrate shunt at the Cin end is 0.042.

3. Attempts
-----------

Each attempt was run with ``signoff sim signoff/lna.toml rf --corner X
--samples 0``, every leaf from its extraction. The 0.3 nH column is the
k_wide row of the same run.

1. C2's return resistor from 3.1 to 8 ohm (rppd RC2 65 um to 25 um wide in
   lna_output, layout regenerated) and 1 pF (cap_cmim 26 um) from ENB to VSS
   in the top cell.
2. As 1, with Lg 2.75 nH and Ls 0.30 nH.
3. As 1, with Lg 2.7 nH.

=======  =======  ======  =========  ========  ==========  =========
Attempt  Corner   K       K 0.3 nH   NF        S11         S21
=======  =======  ======  =========  ========  ==========  =========
record   tt       1.264   1.059      1.898 dB  -13.68 dB   14.20 dB
record   ss_hot   1.275   1.061      2.465 dB  -12.17 dB   12.52 dB
record   ff_cold  1.257   1.058      1.430 dB  -14.59 dB   14.73 dB
1        tt       1.523   1.120      1.838 dB  -13.22 dB   13.95 dB
1        ss_hot   1.550   1.125      2.427 dB  -11.79 dB   12.02 dB
1        ff_cold  1.506   1.117      1.372 dB  -14.09 dB   14.54 dB
2        tt       1.526   1.124      1.813 dB  -12.64 dB   13.81 dB
2        ss_hot   1.555   1.129      2.399 dB  -11.42 dB   11.99 dB
2        ff_cold  1.507   1.121      1.351 dB  -13.19 dB   14.36 dB
3        tt       1.545   1.129      1.804 dB  -12.03 dB   13.92 dB
3        ss_hot   1.574   1.133      2.390 dB  -10.87 dB   12.10 dB
3        ff_cold  1.527   1.125      1.342 dB  -12.59 dB   14.49 dB
=======  =======  ======  =========  ========  ==========  =========

Attempt 1 reaches K of 1.5 at every corner run, with 0.3 dB of S21 and
0.36 dB of S11 at ss_hot, which is then 0.2 dB short of the -12 dB aimed
at. The ENB capacitor's share of that is 0.45 dB of S11 at tt, because it
grounds the clamp's gate. No attempt brings NF under 1.8 dB at tt: a shorter
Lg gains about 0.017 dB of NF per 0.1 nH and costs about 0.23 dB of S11 at
ss_hot per 0.1 nH. ss_cold was not run, and neither was the DRC and LVS of
the redrawn lna_output (``signoff run signoff/lna_output.toml``). The ENB
capacitor stands in the top cell for these runs; its place is inside
lna_bias, next to the inverter, which needs that leaf redrawn.

4. With the snubber back
------------------------

The runs above were made while the supply snubber was out of lna_cascode. It
was put back because a VSS return below 0.1 nH made the amplifier unstable
near 1.4 GHz without it (note on the second ground). With it, and with MP3
one finger shorter for M1's headroom, S21 at ss_hot is 12.31 dB where the
record above has 12.52 dB. With the snubber, C2's return resistor alone was
tried again (rf bench, extracted leaves):

========  =============================  =======================  ============
RC2       K (tt, ss_hot, ff_cold)        S21 at ss_hot            S11 ss_hot
========  =============================  =======================  ============
3.1 ohm   1.234, 1.245, 1.227            12.31 dB                 -12.06 dB
8 ohm     1.487, 1.512, 1.469            11.78 dB                 -12.13 dB
10 ohm    1.590, 1.621, 1.567            11.60 dB                 -12.16 dB
========  =============================  =======================  ============

With the tap at 3.1 ohm, K of 1.5 would have taken S21 at ss_hot below the
12 dB aimed at, which protects the specification's 11 dB against mismatch.

5. With the linear tap
----------------------

The tap was then moved to C1 12.5 um and C2 16 um for IIP3 (note "IIP3 and
P1dB set at the drain"). That raised S21 by about 0.2 dB and moved the C2
return resonance, so that K with both returns at 0.3 nH fell to 0.923 near
8.55 GHz at ff_cold. RC2 was widened in steps (rf bench, extracted leaves,
the snubber in place):

========  =============================  ============  =============  ============
RC2 w     K (tt, ss_hot, ff_cold)        K 0.3 nH      S21 at ss_hot  S11 ss_hot
========  =============================  ============  =============  ============
65 um     about 1.24                     0.923         12.31 dB       -12.06 dB
45 um     1.308, 1.322, 1.299            0.989         12.28 dB       -13.07 dB
30 um     1.417, 1.437, 1.404            1.054         12.16 dB       -13.08 dB
24 um     1.499, 1.524, 1.482            1.088         12.07 dB       -13.09 dB
21 um     1.558, 1.586, 1.538            1.108         12.01 dB       -13.10 dB
========  =============================  ============  =============  ============

RC2 is 21 um wide (about 9.5 ohm), which meets K of 1.5 at every corner
(1.612 at ss_cold) with S21 at ss_hot still above 12 dB. The returns of
0.05 nH and 0.01 nH stay stable (K 1.64 and 3.61 at ff_cold). NF at tt is
1.914 dB, and the aim of 1.8 dB stays listed in signoff/pending: the ENB
capacitor (NF 1.83 dB at tt in the runs above) would not reach it either,
and is not built.
