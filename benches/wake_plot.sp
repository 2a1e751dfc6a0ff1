* wake_plot  --  supply current and output of a -30 dBm tone from EN
* ------------------------------------------------------------------------------
* wake_plot.sp  --  waveforms of the start-up for the wake plot
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* timing of the run, ns
.param t_en    = 100
.param t_stop  = 900
.param pin_dbm = -30
.param amp     = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* the envelope script reads the same values
.csparam info_t_en    = {t_en}
.csparam info_t_stop  = {t_stop}
.csparam info_pin_dbm = {pin_dbm}
.csparam stop_time    = {t_stop*1n}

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

* tone on from the start
Vtone  vs     0      dc 0 sin(0 {amp} 5.825e9)
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd_a  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The largest step of 3 ps gives 57 points per carrier period, which the
* envelope needs from the first nanosecond, not only after the bias settles.
tran 3p $&stop_time 0 3p
let i_supply = -i(Vsup)
let vdd_v = v(vref)[0]
wrdata wake_plot.dat v(en) i_supply v(rfout)
echo "$&vdd_v $&info_pin_dbm $&info_t_en $&info_t_stop" > wake_plot_info.txt
.endc
.end
