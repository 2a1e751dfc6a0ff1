* iip3  --  two-tone intercept at 5.775 and 5.875 GHz
* ------------------------------------------------------------------------------
* iip3.sp  --  two-tone test at two levels 5 dB apart
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice

* per-tone levels of the two runs, dBm
.param pin_lo  = -35
.param pin_hi  = -30
.param run_hi  = 0
.param pin_dbm = {run_hi > 0.5 ? pin_hi : pin_lo}

* per-tone amplitude, open circuit: sqrt(8 * 50 ohm * P)
.param amp     = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* the post script reads the same levels
.csparam info_pin_lo = {pin_lo}
.csparam info_pin_hi = {pin_hi}

* supply, bond wire and ground return
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1

* enable, held high
Ven    ven    0      {vdd}
Ren    ven    en_a   1k

* two tones in series behind 50 ohm
Vtone1 vs1    0      dc 0 sin(0 {amp} 5.775e9)
Vtone2 vs2    vs1    dc 0 sin(0 {amp} 5.875e9)
Rsrc   vs2    rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en_a  vdd_a  vss_a  lna

* fourier must reach harmonic 239 of 25 MHz on a fine grid
.options nfreqs=256 fourgridsize=4096

.control
set num_threads=1
echo "$&info_pin_lo $&info_pin_hi" > iip3_levels.txt

tran 1p 50n 0 2p
fourier 25e6 v(rfout) > iip3_lo.four

alterparam run_hi = 1
reset
tran 1p 50n 0 2p
fourier 25e6 v(rfout) > iip3_hi.four
.endc
.end
