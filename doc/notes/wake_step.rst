.. ----------------------------------------------------------------------------
.. wake_step.rst  --  time step of the wake bench
.. ----------------------------------------------------------------------------

Time step of the wake bench
===========================

Seen
   The wake bench took about 7 minutes a run at a fixed 10 ps step over
   2 us (418 s at tt on this machine), and it runs at every corner, at the
   power row's own conditions and under two faults.

Cause
   tran's tstep is also its largest step when no other is given, so
   ``tran 10p 2000n`` takes at least 200,000 steps, although only the last
   few tens of ns carry the 5.825 GHz tone.

Fix
   The run is ``tran 1n 2000n``, so the start-up runs at steps of up to 1 ns.
   The tone starts at 1950 ns and the fourier window is the last 40 ns. While
   the tone runs, a pulse source with corners every 5 ps (``Vstep``) sets
   breakpoints, after which ngspice restarts at a tenth of the spacing, so the
   step stays near 1 ps there. Letting the tone set the step alone is not
   enough: without the breakpoints the gain read 12.96 dB, because the
   truncation error control allows steps of about 20 ps, and fourier
   interpolates linearly between them.

   The same deck with the breakpoints every 2.5 ps (``fine=1``) is the
   reference. The table gives both runs at tt on the schematic.

   ===============================================================================  =========  ========  =========
   Command                                                                          gain_db    t_on_ns   Wall time
   ===============================================================================  =========  ========  =========
   ``signoff sim signoff/lna.toml wake --corner tt --samples 0``                    13.946     317.04    93 s
   ``signoff sim signoff/lna.toml wake --corner tt --samples 0 --at fine=1``        13.967     317.04    181 s
   ===============================================================================  =========  ========  =========

   The gain agrees within 0.021 dB and t_on is the same to 0.01 ns, because
   the supply current settles long before the tone. The wall times are for
   the two runs that each command makes in parallel (the bench and the power
   row's own conditions). The first release's fixed 10 ps step read
   13.810 dB on the same schematic, 0.16 dB below the reference, so the
   shorter run is also the more accurate one.
