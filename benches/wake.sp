* wake  --  enable to settled supply current, then gain of a -30 dBm tone
* ------------------------------------------------------------------------------
* wake.sp  --  start-up from EN, supply power and transient gain
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* timing of the run, ns
.param t_en      = 200
.param t_tone    = 1950
.param t_stop    = 2000
.param pin_dbm   = -30
* design current: 7.5 mA in M1 and M2 and 0.46 mA in the bias
.param design_ma = 7.96
.param amp       = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* the post script reads the same values
.csparam info_pin_dbm   = {pin_dbm}
.csparam info_design_ma = {design_ma}
.csparam info_t_tone    = {t_tone}
.csparam info_t_stop    = {t_stop}
.csparam stop_time      = {t_stop*1n}

* supply ramps in 10 ns, through bond wire and ground returns
Vsup   vsup   0      pwl(0 0 10n {vdd})
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  0.1n
Rgndo  vgndo  0      0.1
Vref   vref   0      {vdd}

* enable rises with a 1 ns edge behind 1 kohm
Ven    ven    0      pwl(0 0 {t_en*1n} 0 {t_en*1n+1n} {vdd})
Ren    ven    en     1k

* tone only after the settling window
Vtone  vs     0      dc 0 sin(0 {amp} 5.825e9 {t_tone*1n})
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd_a  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

* tran's tstep of 1 ns is also its largest step, so the start-up runs at
* large steps. While the tone runs, the corners of this source are
* breakpoints, after which ngspice restarts at a tenth of their spacing, which
* holds the step near 1 ps. fine=1 halves the spacing for the reference run.
.param fine   = 0
.param t_grid = {fine > 0.5 ? 2.5p : 5p}
Vstep  vstep  0      dc 0 pulse(0 1 {t_tone*1n} {t_grid} {t_grid} {t_grid} {4*t_grid})
Rstep  vstep  0      1k

.options nfreqs=256 fourgridsize=4096

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time
let i_supply = -i(Vsup)
let vdd_v = v(vref)[0]
wrdata wake_supply.dat v(en) i_supply
fourier 25e6 v(rfout) > wake_out.four
echo "$&vdd_v $&info_pin_dbm $&info_design_ma $&info_t_tone $&info_t_stop" > wake_info.txt
.endc
.end
