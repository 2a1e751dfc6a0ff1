.. ----------------------------------------------------------------------------
.. ground_return_instability.rst  --  K below 1 with a shared VSS return
.. ----------------------------------------------------------------------------

Instability through the shared VSS return
=========================================

Seen
   The rf bench at tt, once VSS was fed through an inductance to the bench
   ground with both RF ports returned outside it, gave K = -0.63 at 11.9 GHz
   with 0.2 nH, 0.05 at 10.25 GHz with 0.05 nH, 0.65 near 10 GHz with
   0.03 nH and 1.55 only at 0.01 nH. These were runs of an earlier cut of the
   schematic, with a current source standing in for the bias, and the return
   changed by hand. |S22| rose above 1 between 8 and 12 GHz.

Cause
   The load current returns through the inductance that also closes the input
   loop, so the return's voltage reaches M1's gate-source voltage. Above the
   band the tank is capacitive and the output port sees a negative resistance.
   C2 to VSS is a nearly lossless path at those frequencies.

Fix
   C2 returns through a resistor, which gives the output a loss above the
   band, and the supply bond wire needed a snubber as well (note on the supply
   bond wire resonance). The return is now specified as 0.1 nH and 0.1 ohm,
   and the further repairs it needed are in the note on stability with a
   0.1 nH return, with K against the return from ``make stability_sweep``.
