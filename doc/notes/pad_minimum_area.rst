.. ----------------------------------------------------------------------------
.. pad_minimum_area.rst  --  Metal2 pads of the RF cell below minimum area
.. ----------------------------------------------------------------------------

Metal2 pads of the RF cell below minimum area
=============================================

Seen
   With ``viadrn`` and ``viasrc`` of 30 % on sg13_lv_rfnmos (w 2.0), the kit's
   DRC deck reported 184 violations of M2.d (minimum Metal2 area 0.144 um2) in
   lna_cascode. The 0.36 by 0.34 um Metal3 and Metal4 pads of the gate vias
   failed M3.d and M4.d in the same run.

Cause
   The generator draws each via pad 0.2 um wide and as long as the cover
   allows. At 30 % the pad is 0.58 um long, 0.116 um2. The generator does not
   check the area.

Fix
   The cover is 40 %, which gives pads of 0.745 um (0.149 um2), and the gate
   via pads are 0.38 by 0.40 um. ``signoff run signoff/lna_cascode.toml``
   then found no DRC violation.
