* ------------------------------------------------------------------------------
* lna.spice  --  top cell of the 5.8 GHz cascode LNA
* ------------------------------------------------------------------------------
* Wire loads are estimates for the routes between the blocks and to the pads of
* the off-core inductors, to be replaced by extraction once the core is drawn.

.subckt lna RFIN RFOUT EN VDD VSS

* blocks
Xmatch    RFIN  G      S    VSS             lna_match
Xcascode  G     S      D    VB   VDD  VSS   lna_cascode
Xbias     EN    VB     G    VDD  VSS        lna_bias
Xtank     D     RFOUT  VDD  VSS             lna_tank

* wire loads
Cw_rfin   RFIN   VSS  60f
Cw_g      G      VSS  20f
Cw_s      S      VSS  20f
Cw_d      D      VSS  25f
Cw_rfout  RFOUT  VSS  60f
Cw_vb     VB     VSS  10f

.ends lna
