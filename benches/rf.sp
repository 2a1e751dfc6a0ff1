* rf  --  S-parameters from 0.1 to 20 GHz and noise figure across the band
* ------------------------------------------------------------------------------
* rf.sp  --  S-parameters, stability and noise figure of the LNA
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* bond wire and ground returns, swept by the stability target
.param l_bond     = 1n
.param l_return   = 0.1n
.param l_return_o = 0.1n

* S-parameter sweep, 25 MHz steps from 0.1 GHz (60e9 and 2397 reach 60 GHz)
.param sp_stop    = 20e9
.param sp_points  = 797
.csparam sp_stop   = {sp_stop}
.csparam sp_points = {sp_points}

* supply, bond wire and ground returns
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    {l_bond}
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   {l_return}
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  {l_return_o}
Rgndo  vgndo  0      0.1

* enable, held high
Ven    ven    0      {vdd}
Ren    ven    en_a   1k

* S-parameter copy
Vport1 rfin_a   0  dc 0 ac 1 portnum=1 z0=50
Vport2 rfout_a  0  dc 0 ac 0 portnum=2 z0=50
Xsp    rfin_a  rfout_a  en_a  vdd_a  vss_a  vsso_a  lna
Xpad_a rfin_a  vdd_a  vss_a  rfin_pad

* noise copy, own supply, noiseless source and load
Vsup2  vsup2  0      {vdd}
Lbw2   vsup2  vbw2   {l_bond}
Rbw2   vbw2   vdd_b  0.5
Lgnd2  vss_b  vgnd2  {l_return}
Rgnd2  vgnd2  0      0.1
Lgndo2 vsso_b vgndo2 {l_return_o}
Rgndo2 vgndo2 0      0.1
Ren2   ven    en_b   1k
Vsrc   vs_b   0      dc 0 ac 1
Rsrc   vs_b   rfin_b 50 noisy=0
Rload  rfout_b 0     50 noisy=0
Xnf    rfin_b  rfout_b  en_b  vdd_b  vss_b  vsso_b  lna
Xpad_b rfin_b  vdd_b  vss_b  rfin_pad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin $&sp_points 0.1e9 $&sp_stop
wrdata rf_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
let Rbase = 50
wrs2p rf.s2p

noise v(rfout_b) Vsrc lin 21 5.725e9 5.925e9
setplot noise1
wrdata rf_noise.dat inoise_spectrum
.endc
.end
