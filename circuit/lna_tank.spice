* ------------------------------------------------------------------------------
* lna_tank.spice  --  drain tank Ld and the drawn output network
* ------------------------------------------------------------------------------
* C1, C2, their resistors and the drain clamp are the drawn leaf lna_output.
* The tank's returns are on VSSO, the inductors' substrate on VSS.

.subckt lna_tank D RFOUT VDD VSS VSSO

* 1.8 nH: 660 ohm of parallel loss at Q = 10 sets the gain
XLd    VDD   D      VSS  ind_q10  l=1.8n  q={q_ind}

Xout   D     RFOUT  OSH  VDD  VSS  VSSO  lna_output

* MCL's n-well on D, as drawn in lna_output. Magic extracts no junction from
* an n-well to the substrate, so it is carried here as the kit's diode.
Xwell  D     VSS    ddnwpsub  w=10.1u  l=7.1u

* RFOUT shunt: with RO, damps the return loop below the band
XLO    OSH   VSSO   VSS  ind_q10  l=2.5n  q={q_ind}

.ends lna_tank
