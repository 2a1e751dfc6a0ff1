.. ----------------------------------------------------------------------------
.. wake_step.rst  --  time step of the wake bench
.. ----------------------------------------------------------------------------

Time step of the wake bench
===========================

Seen
   The wake bench ran at a fixed 10 ps step over 2 us, about 7 minutes a
   run on this machine (418 s at tt in a trial of the first release's
   settings on the current schematic), and it runs at every corner, at the
   power row's own conditions and under two faults.

Cause
   tran's tstep is also its largest step when no other is given, so
   ``tran 10p 2000n`` takes at least 200,000 steps, although only the last
   few tens of ns carry the 5.825 GHz tone.

Fix
   The run is ``tran 1n`` to the end of the run, so the start-up runs at
   steps of up to 1 ns. The tone starts at 1950 ns and the fourier window is
   the last 40 ns. While the tone runs, a pulse source (``Vstep``) with
   corners every 5 ps sets breakpoints, after which ngspice restarts at a
   tenth of their spacing, so the step stays near 1 ps there. The tone alone
   does not set a small enough step: in a trial without ``Vstep`` the
   truncation error control allowed steps of about 20 ps and the gain read
   about 1 dB low, because fourier interpolates linearly between the points.

   The same deck with corners every 2.5 ps (``fine=1``) is the reference. The
   table gives both runs at tt with the drawn core (extracted lna_cascode and
   lna_bias) as it stood at the last runs.

   ================================================================  =========  ========  =========
   Command                                                           gain_db    t_on_ns   Wall time
   ================================================================  =========  ========  =========
   ``signoff sim signoff/lna.toml wake --corner tt --samples 0``     13.603     322.95    150 s
   ``signoff sim ... wake --corner tt --samples 0 --at fine=1``      13.630     322.95    273 s
   ================================================================  =========  ========  =========

   The gain agrees within 0.027 dB, and t_on is the same, because the supply
   current settles long before the tone. The wall times are for the two runs
   that each command makes in parallel (the bench and the power row's own
   conditions). In the trial of the first release's settings, the fixed
   10 ps step read 0.16 dB below a reference of this kind, so the shorter
   run is also the more accurate one.
