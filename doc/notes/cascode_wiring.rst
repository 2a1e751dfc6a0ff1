.. ----------------------------------------------------------------------------
.. cascode_wiring.rst  --  wiring capacitance across the cascode pair
.. ----------------------------------------------------------------------------

Wiring capacitance across the cascode pair
==========================================

Seen
   The merged extraction of lna_cascode carried 50 fF from D to X, 2.6 times
   M2's own drain-source capacitance, and as much from S to X. G had 60 fF to
   VSS and D had 27 fF to G2.

Cause
   Every source and drain strip was taken to Metal3 over its whole length, on
   top of the kit's Metal2 strip, so strips of D and X (and of S and X) ran
   side by side on two layers over every finger. The source strips also
   crossed the gate band on their way down, and the drain strips crossed the
   G2 band.

   A first rework put S on Metal4 next to the row and G on Metal2 beyond it.
   S to X and D to X fell, but G to VSS rose to 66.9 fF, because each of the
   20 gate drops then ran 5.4 um over the substrate.

Fix
   The kit's generator now places the source and drain vias at one end of
   each strip only (``viadrn`` and ``viasrc`` of 40 %, anchored at opposite
   ends), and Metal3 leaves each pad away from the fingers, so no two nets
   share a layer side by side over the fingers. S is a Metal2 band next to the
   row, and G a Metal4 band over it, so the source strips end before they
   reach G and the S band shields G from the substrate. Each gate is taken
   up to Metal4 on its strap. D is a Metal5 band next to the row, with the G2
   band on Metal2 beyond it.

   The table gives each capacitance of the merged extraction
   (``make build/extracted/lna_cascode_merged.spice``, Cw lines) before and
   after the rework.

   ========  ===========  ==========
   Nets      Before (fF)  After (fF)
   ========  ===========  ==========
   D to X    50.1         19.5
   S to X    50.1         19.1
   G to VSS  60.0         56.0
   D to G2   27.5         20.3
   G to S    27.4         27.4
   ========  ===========  ==========

   Most of what is left belongs to the kit's RF cell. A Magic extraction of one
   w 2.0 nf 3 cell with the same via cover gives 2.8 fF from its gate to the
   substrate and 0.88 fF between its source and drain strips, that is 56 fF and
   18 fF for 20 instances. S to VSS rose from 8.9 to 14.5 fF with the S band
   on Metal2.

   Rollett K of the amplifier was not simulated with this layout.
