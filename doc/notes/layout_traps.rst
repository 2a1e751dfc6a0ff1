.. ----------------------------------------------------------------------------
.. layout_traps.rst  --  failures met while drawing the core in Magic
.. ----------------------------------------------------------------------------

Failures met while drawing the core
===================================

MIM capacitors drawn too small
   Seen: the 36 um VB decoupling and the 57.7 um supply capacitors came out
   of Magic 30 um wide, and LVS found their values short.
   Cause: the kit's cap_cmim generator clips each side to 30 um unless it is
   given larger limits.
   Fix: both layout scripts raise the generator's ``wmax`` and ``lmax`` to the
   capacitor's own size or to 75 um.

Via stacks up to TopMetal1 refused by DRC
   Seen: stacks drawn over one box failed TV1.d and the via end-cap rules.
   Cause: each cut needs its own enclosure, 0.45 um for TopVia1 and 0.06 um
   for the lower vias.
   Fix: lna_cascode.tcl insets every cut of a stack by its own enclosure.

A failed layout script that looks like a pass
   Seen: Magic in batch mode returned 0 after a Tcl error in the script, and
   the old GDS was used.
   Cause: Magic does not pass a script error to its exit status.
   Fix: each script prints a last line ``NAME.tcl: done``, and the Makefile
   fails when the log lacks it. The rule also removes the old GDS first.

Resistors missing from LVS
   Seen: LVS found no rppd or rhigh in Magic's GDS.
   Cause: Magic writes rppd and rhigh without the EXTBlock layer, and rhigh
   without nSD.
   Fix: layout/resistor_layers.py adds both layers over every resistor that
   the layout script lists.
