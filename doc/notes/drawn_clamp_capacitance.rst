.. ----------------------------------------------------------------------------
.. drawn_clamp_capacitance.rst  --  tank detuned by the drawn drain clamp
.. ----------------------------------------------------------------------------

Drain tank detuned by the drawn clamp
=====================================

Seen
   With C1 and C2 as in the schematic tank (12.5 um and 22.8 um), the drawn
   lna_output resonated at 4.98 GHz at tt on the output bench, against
   5.15 GHz for its schematic, and Re Z at D at 5.825 GHz fell from 201 ohm
   to 143 ohm (extracted) and from 153 ohm to 104 ohm at ss_hot
   (``signoff sim signoff/lna_output.toml output --corner CORNER``, with and
   without ``--schematic``).

Cause
   The clamp MCL loads D with 57 fF in the schematic (the model with
   pre_layout=1) but with about 100 fF once drawn: pre_layout=0 leaves 41 fF in
   the model, and Magic extracts 44 fF from D to VDD, most of it between the
   generator's own drain and source columns. The first cut of the layout,
   with both source and drain columns carried up on Metal3, gave 53 fF. The
   100 fF drawn is the 0.1 pF that the tank's C1 was first sized for, so the
   schematic model, not the layout, was short.

Fix
   Only the drain columns rise on Metal3, and C1 and C2 were resized together
   to 11.6 um and 20.5 um, the pair that gives the extracted cell the same
   Z at D at 5.825 GHz as the schematic tank (202.0 against 201.1 ohm real,
   -216.5 against -215.8 ohm imaginary at tt). The extracted figures now stay
   within 8 ohm of the schematic tank's at every corner. The schematic of
   lna_output alone, whose clamp reads light, resonates 190 MHz higher.

   The tap was later moved to C1 12.5 um and C2 16 um, below the load of the
   largest S21, for IIP3 (note "IIP3 and P1dB set at the drain").
