* ------------------------------------------------------------------------------
* pad.spice  --  the chip's RFIN pad that every bench places at RFIN
* ------------------------------------------------------------------------------
* The kit's 2 kV ESD pair to the chip's VDD and VSS, and 60 fF for the pad
* itself. The kit's bondpad model is an empty placeholder, so the pad's
* capacitance is an estimate. The pad is outside the IP.

.subckt rfin_pad PAD VDD VSS
Xesd_up    VDD  PAD  VSS  diodevdd_2kv
Xesd_down  VDD  PAD  VSS  diodevss_2kv
Cpad       PAD  VSS  60f
.ends rfin_pad
