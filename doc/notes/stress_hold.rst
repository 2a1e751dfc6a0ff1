.. ----------------------------------------------------------------------------
.. stress_hold.rst  --  the stress bench's held levels: run time and step
.. ----------------------------------------------------------------------------

The stress bench's held levels: run time and time step
======================================================

Seen
   With the top two levels (-3 and 0 dBm) held 200 ns each and the EN low
   run 200 ns, all at a 2 ps step, one EN high run took over 12 minutes and
   one EN low run 6 to 12 minutes (``signoff sim signoff/lna.toml stress
   --corner tt``, extracted, three or four runs at once). The rows run the
   bench 16 times, over the CPU time that CI has. At a 4 ps step the EN high
   runs at ss_cold and ff_cold, Q 10 and Q 15, stopped with "timestep too
   small" 0.2 to 0.5 ns after the 0 dBm step (ngspice named the well diode
   of lna_tank, the bond wire's node or VSS).

Cause
   The run time is the held tone: M1, M2 and the clamp swing hard at every
   step, so the step stays near its maximum. The stop at 4 ps was not traced
   to one device; a 1 ns edge on the 0 dBm step and the default solver in
   place of KLU both stopped within 0.7 ns of the step on copies of the
   ss_cold run.

Fix
   - Only the top level (0 dBm) is held 200 ns, over three time constants
     of the gate feed; the -3 dBm step lasts 4 ns like the others.
   - The EN low run lasts 50 ns. With EN low, MC holds G at VSS and the gate
     feed is off: in 200 ns runs at tt, at 0 and +10 dBm, every saved node
     but the idle replica's kept its peaks from 10 ns to the end within
     10 mV.
   - Steps of at most 3 ps with EN high and 4 ps with EN low. At tt the
     peaks at 4 ps were within 2 mV of the runs at 2 ps, EN high (M1's VGS
     1.435 V against 1.437 V) and EN low (MC's VGD 1.268 V against 1.269 V).
     At ff_cold, Q 10, every pair at 3 ps was within 3 mV of a run at 2 ps
     (the largest, MPD's VGS, 1.546 V in both), in 17.4 minutes against
     19.7: the held tone, not the step limit, sets the run time. At
     ss_cold the two agreed within 2 mV.
   - In the 200 ns holds M1's gate came within 3 mV of its final mean within
     4 ns of the 0 dBm step (ff_cold, Q 10: 0.5075 V over 4 to 24 ns after
     the step, 0.5097 V over the last 20 ns), and the post script's drift
     figure was at most 1.5 mV at every corner at Q 10 and at tt and ss_hot
     at Q 15. At Q 15 a 20 ns hold gave the same largest pair as the 200 ns
     one within 1 mV at every corner (1.481, 1.568, 1.577 and 1.561 V at tt,
     ss_hot, ss_cold and ff_cold) and the same supply current within
     0.02 mA.
   - With stress_pin held 200 ns at every corner (stress_pin_q15 at 20 ns),
     one CI run took 3049 s, 2048 s of it in the LNA's spec check, whose
     last runs were those 200 ns holds (CI run of 2026-12-25 on a clean
     clone). So the rows stress_pin and
     stress_pin_q15 hold 20 ns in CI, the bench's default stays 200 ns, and
     ``make stress_hold`` runs the 200 ns hold at Q 10 and Q 15 at every
     corner as a record (datasheet, section 3). At Q 10 the rows' 20 ns
     holds in the next CI run gave the same largest pair within 1 mV too
     (1.443, 1.521, 1.528 and 1.547 V against 1.443, 1.520, 1.529 and
     1.546 V with 200 ns), and the LNA's spec check took 1399 s.
