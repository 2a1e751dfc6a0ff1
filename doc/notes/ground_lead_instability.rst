.. ----------------------------------------------------------------------------
.. ground_lead_instability.rst  --  K below 1 with a shared VSS lead
.. ----------------------------------------------------------------------------

Instability through the shared VSS lead
=======================================

Seen
   The rf bench at tt, once VSS was fed through a lead to the bench ground with
   both RF ports returned outside it, gave K = -0.63 at 11.9 GHz with 0.2 nH,
   0.64 at 9.75 GHz with 0.05 nH and 1.55 only at 0.01 nH (schematic, runs in
   the rf bench with the lead changed by hand). |S22| rose above 1 between 8
   and 12 GHz.

Cause
   The load current returns through the lead that also closes the input loop,
   so the lead's voltage reaches M1's gate-source voltage. Above the band the
   tank is capacitive and the output port sees a negative resistance. C2 to
   VSS is a nearly lossless path at those frequencies.

Fix
   C2 returns through a 5 ohm rsil, which costs about 1 dB of S21 and gives
   the output a loss above the band. The largest VSS lead is specified as
   0.05 nH and 0.1 ohm, and every bench contains it. K at tt is then 1.49,
   and 1.05 with a 0.1 nH lead.
