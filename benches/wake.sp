* wake  --  enable to settled supply current, then gain of a -30 dBm tone
* ------------------------------------------------------------------------------
* wake.sp  --  start-up from EN, supply power and transient gain
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice

* timing of the run, ns
.param t_en   = 200
.param t_tone = 1800
.param t_stop = 2000
.param pin_dbm = -30
.param amp     = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* supply ramps in 10 ns, through bond wire and ground return
Vsup   vsup   0      pwl(0 0 10n {vdd})
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.05n
Rgnd   vgnd   0      0.1
Vref   vref   0      {vdd}

* enable rises with a 1 ns edge behind 1 kohm
Ven    ven    0      pwl(0 0 {t_en*1n} 0 {t_en*1n+1n} {vdd})
Ren    ven    en     1k

* tone only after the settling window
Vtone  vs     0      dc 0 sin(0 {amp} 5.825e9 {t_tone*1n})
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd_a  vss_a  lna

.options nfreqs=256 fourgridsize=4096

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2000n
let i_supply = -i(Vsup)
let vdd_v = v(vref)[0]
wrdata wake_supply.dat v(en) i_supply
fourier 25e6 v(rfout) > wake_out.four
echo "$&vdd_v -30 7.9 1800 2000" > wake_info.txt
.endc
.end
