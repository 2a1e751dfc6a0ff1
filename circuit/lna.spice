* ------------------------------------------------------------------------------
* lna.spice  --  top cell of the 5.8 GHz cascode LNA
* ------------------------------------------------------------------------------
* Wire loads are estimates for the routes from the drawn core to the
* inductors and to the pads. VB and ENB run only between lna_bias and
* lna_cascode, which abut, so their wiring is in the extraction.

.subckt lna RFIN RFOUT EN VDD VSS VSSO

* blocks
Xmatch    RFIN  G      S    VSS             lna_match
Xcascode  G     S      D    VB   ENB  VDD  VSS  VSSO  lna_cascode
Xbias     EN    VB     G    ENB  VDD  VSS        lna_bias
Xtank     D     RFOUT  VDD  VSS  VSSO       lna_tank

* wire loads
Cw_rfin   RFIN   VSS  60f
Cw_g      G      VSS  20f
Cw_s      S      VSS  20f
* D runs to Ld over a Metal1 shield on VSSO: 1.5 times the 25 fF of the
* unshielded route, but its current returns through VSSO, not through VSS
* and M1's source loop
Cw_d      D      VSSO 38f
Cw_rfout  RFOUT  VSS  60f

.ends lna
