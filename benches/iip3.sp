* iip3  --  two-tone intercept at 5.775 and 5.875 GHz
* ------------------------------------------------------------------------------
* iip3.sp  --  two-tone test at three levels 5 dB apart
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* per-tone levels of the three runs, dBm: the floor run checks that the
* lower level is still small-signal
.param pin_lo    = -35
.param pin_hi    = -30
.param pin_floor = -40
.param run       = 0
.param pin_dbm   = {run > 1.5 ? pin_floor : (run > 0.5 ? pin_hi : pin_lo)}

* per-tone amplitude, open circuit: sqrt(8 * 50 ohm * P)
.param amp     = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* the post script reads the same levels
.csparam info_pin_lo = {pin_lo}
.csparam info_pin_hi = {pin_hi}
.csparam info_pin_floor = {pin_floor}

* supply, bond wire and ground returns
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  0.1n
Rgndo  vgndo  0      0.1

* enable, held high
Ven    ven    0      {vdd}
Ren    ven    en_a   1k

* two tones in series behind 50 ohm
Vtone1 vs1    0      dc 0 sin(0 {amp} 5.775e9)
Vtone2 vs2    vs1    dc 0 sin(0 {amp} 5.875e9)
Rsrc   vs2    rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en_a  vdd_a  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

* fourier must reach harmonic 239 of 25 MHz on a fine grid
.options nfreqs=256 fourgridsize=4096

.control
set num_threads=1
echo "$&info_pin_lo $&info_pin_hi" > iip3_levels.txt

tran 1p 50n 0 2p
fourier 25e6 v(rfout) > iip3_lo.four

alterparam run = 1
reset
tran 1p 50n 0 2p
fourier 25e6 v(rfout) > iip3_hi.four

echo "$&info_pin_floor" > iip3_floor.txt
alterparam run = 2
reset
tran 1p 50n 0 2p
fourier 25e6 v(rfout) > iip3_floor.four
.endc
.end
