* ------------------------------------------------------------------------------
* pad.spice  --  the chip's RFIN pad that every bench places at RFIN
* ------------------------------------------------------------------------------
* The kit's 2 kV ESD pair to the chip's VDD and VSS, and c_pad for the pad
* itself. The kit's bondpad model is an empty placeholder, so the pad's
* capacitance is an estimate. The pad is outside the IP.
*
* pad_fitted = 0 leaves the pad out (no diodes, no capacitance).
* pad_to_board = 1 returns the lower diode, both diodes' substrate and c_pad
* to the board's ground (node 0) instead of the chip's VSS.

.param pad_fitted   = 1
.param c_pad        = 60f
.param pad_to_board = 0

* ngspice's .if takes no braces, while signoff accepts a parameter only where
* the deck reads it in braces, so the conditions test these copies.
.param pad_fitted_if   = {pad_fitted}
.param pad_to_board_if = {pad_to_board}

.subckt rfin_pad PAD VDD VSS
.if (pad_fitted_if == 1)
.if (pad_to_board_if == 1)
Xesd_up    VDD  PAD  0    diodevdd_2kv
Xesd_down  VDD  PAD  0    diodevss_2kv
Cpad       PAD  0    {c_pad}
.else
Xesd_up    VDD  PAD  VSS  diodevdd_2kv
Xesd_down  VDD  PAD  VSS  diodevss_2kv
Cpad       PAD  VSS  {c_pad}
.endif
.endif
.ends rfin_pad
