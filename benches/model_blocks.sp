* model_blocks  --  drain short-circuit current and tank transimpedance
* ------------------------------------------------------------------------------
* model_blocks.sp  --  block responses behind the real-number model
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* ------------------------------------------------------------------------------
* input stage: source on, drain held at AC ground
* ------------------------------------------------------------------------------
Vsup_a   vsup_a   0        {vdd}
Lbw_a    vsup_a   vbw_a    1n
Rbw_a    vbw_a    vdd_a    0.5
Lgnd_a   vss_a    vgnd_a   0.1n
Rgnd_a   vgnd_a   0        0.1
Lgndo_a  vsso_a   vgndo_a  0.1n
Rgndo_a  vgndo_a  0        0.1
Ven_a    ven_a    0        {vdd}
Ren_a    ven_a    en_a     1k

Vsrc_a   vs_a     0        dc 0 ac 1
Rsrc_a   vs_a     rfin_a   50
Rload_a  rfout_a  0        50
Xin      rfin_a   rfout_a  en_a  vdd_a  vss_a  vsso_a  lna
Xpad_a rfin_a  vdd_a  vss_a  rfin_pad

* The short and the test current return to the board's ground, where the
* load returns, so the shared VSS return stays inside both blocks.
Vshort   xin.d    dshort   0
Cshort   dshort   0        1u

* ------------------------------------------------------------------------------
* tank: source off, test current into the drain, cascode attached
* ------------------------------------------------------------------------------
Vsup_b   vsup_b   0        {vdd}
Lbw_b    vsup_b   vbw_b    1n
Rbw_b    vbw_b    vdd_b    0.5
Lgnd_b   vss_b    vgnd_b   0.1n
Rgnd_b   vgnd_b   0        0.1
Lgndo_b  vsso_b   vgndo_b  0.1n
Rgndo_b  vgndo_b  0        0.1
Ven_b    ven_b    0        {vdd}
Ren_b    ven_b    en_b     1k

Rsrc_b   rfin_b   0        50
Rload_b  rfout_b  0        50
Xtank    rfin_b   rfout_b  en_b  vdd_b  vss_b  vsso_b  lna
Xpad_b rfin_b  vdd_b  vss_b  rfin_pad
Iinj     0        xtank.d  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 9 5.725e9 5.925e9
let isc     = i(Vshort)
let vgs     = v(xin.g) - v(xin.s)
let feed    = v(rfout_a)
let zdrain  = v(xtank.d)
let ztrans  = v(rfout_b)
wrdata model_blocks.dat isc vgs feed zdrain ztrans
.endc
.end
