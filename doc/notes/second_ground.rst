.. ----------------------------------------------------------------------------
.. second_ground.rst  --  the second ground VSSO and the dampers it retired
.. ----------------------------------------------------------------------------

Second ground and the dampers it retired
========================================

Seen
   With one ground, K was 1.164 at tt and 1.159 at ff_cold with the 0.1 nH
   return, 0.93 and 0.72 with 0.15 nH, and negative with 0.2 nH (the run of
   record of the drawn release). The supply decoupling, the snubber, the
   cascode gate capacitor CG2 and the tank's returns all shared the input's
   return with Ls.

Cause
   M2's gate is the cascode's AC ground. Returned through the same
   inductance as Ls, it couples the output current back into M1's
   gate-source loop, and so do the decoupling and the tank's returns.

Fix
   The decoupling, CG2, C2's damping resistor and the RFOUT shunt moved to a
   second ground pin VSSO, which is metal only with no substrate tie. VSS
   keeps Ls, the bias, the pad's ESD diodes and the substrate. Each ground
   returns to the board through its own 0.1 nH and 0.1 ohm in every bench.
   The first step, run on the extracted core of the drawn release with the
   VSSO nets edited into its netlist and no pad (``signoff sim`` of the rf
   bench on a copy of signoff/lna.toml), gave K 2.481 at tt and 2.365 at
   ff_cold, and 1.350 and 1.202 with both returns at 0.3 nH.

Dampers
   Each damper added for the one ground was then removed alone on the same
   netlist and the rf bench run at tt, ff_cold and ss_hot, with 0.1 nH and
   0.3 nH on both returns. The table gives the least K and the least S21
   at the corner named.

   ==================================  ==============  ==============  ===============
   Removed                             K 0.1 nH        K 0.3 nH        S21 tt
   ==================================  ==============  ==============  ===============
   nothing                             2.365 ff_cold   1.202 ff_cold   14.238 dB
   snubber (4 x 5 pF and 5 ohm)        2.426 ff_cold   1.278 ff_cold   14.394 dB
   RFOUT shunt (23 ohm and 2.5 nH)     2.164 ff_cold   1.074 ff_cold   14.173 dB
   C2's return resistor (3.1 ohm)      0.203 ff_cold   0.608 ff_cold   14.512 dB
   ==================================  ==============  ==============  ===============

   The snubber looked removable on these runs: K rose at every corner and
   with every bond wire from 0.5 to 2 nH, S21 rose 0.15 dB, and lna_cascode
   shrank from 39303 um2 to 17408 um2 (area printed by ``signoff run
   signoff/lna_cascode.toml``). It was removed, and then put back, because
   the returns had only been tried at 0.1 nH and above. With the snubber
   removed, a VSS return of 0.05 nH gave K = -2.56 at 1.4 GHz at tt (abs(S11)
   above 1) and 0.01 nH on both returns K = -32.8, where the supply bond
   wire rings against the undamped decoupling. With the snubber the same
   runs give K 1.41 and 4.01 (rf bench with ``--at l_return=...``, extracted
   core with the pad). ``make stability_sweep`` now starts at 0.01 nH, so a
   ground better than the benches' cannot hide a resonance again.

   C2's return resistor stays, because K falls below 1 without it. The
   RFOUT shunt stays, because without it abs(delta) reaches 0.997 near
   0.1 GHz, where the output is open, and K with 0.3 nH returns falls to
   1.07.

   A first run of the snubber's removal stopped at ff_cold with "timestep
   too small" in the operating point. The capacitors had been deleted from
   the extracted netlist but their wiring capacitance to the snubber node
   had not, which left that node floating. With the wiring deleted too the
   run completed at every corner.

Pad
   The chip's RFIN pad (the kit's diodevdd_2kv and diodevss_2kv and 60 fF)
   returns through VSS. It takes K from 2.62 to 1.33 at tt, least at 20 GHz
   at every corner, because its capacitance couples the input into the VSS
   return that Ls shares. With the same pad returned to the board's ground
   K stays at 2.62. With C2's return resistor at about 9.5 ohm, K is at
   least 1.538 with 0.1 nH on each return and 1.108 with 0.3 nH on both
   (run of record, ``signoff run signoff/lna.toml``); the steps are in the
   note "K at 20 GHz and NF at tt with the RFIN pad", and the sweep of both
   returns is in the datasheet's operating conditions.
