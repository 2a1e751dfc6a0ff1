* noise_params  --  noise figure of the LNA from seven noiseless source impedances
* ------------------------------------------------------------------------------
* noise_params.sp  --  noise figure against the source impedance
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* bond wire and ground returns, as in the rf bench
.param l_bond     = 1n
.param l_return   = 0.1n
.param l_return_o = 0.1n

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

* Source: a noiseless resistor, a series inductor and a shunt capacitor at
* RFIN, all set by alter before each run. The inductor keeps RFIN at 0 V DC
* as in the rf bench, because the ESD diodes' capacitance follows the bias.
Vsrc   vs     0      dc 0 ac 1
Rsrc   vs     src    50 noisy=0
Lsrc   src    rfin_a 0
Csrc   rfin_a 0      0
Rload  rfout_a 0     50 noisy=0
Xlna   rfin_a  rfout_a  en_a  vdd_a  vss_a  vsso_a  lna
Xpad   rfin_a  vdd_a  vss_a  rfin_pad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source impedances at 5.825 GHz
*   50, 25 and 100 ohm, 50+j50, 25+j25, 25-j25 and 50-j50 ohm
compose r_list values 50  25  100  50     25      50      100
compose l_list values 0   0   0    1.37n  0.683n  0       0
compose c_list values 0   0   0    0      0       0.546p  0.273p

* One file per source holds the values that the simulator used, read back
* from the devices, so the fit never relies on a copy of the list above.
let case = 0
while case < length(r_list)
    alter Rsrc = r_list[case]
    alter Lsrc = l_list[case]
    alter Csrc = c_list[case]
    let case = case + 1
    set number = $&case
    noise v(rfout_a) Vsrc lin 3 5.725e9 5.925e9
    setplot previous
    let r_source = 0*frequency + @rsrc[resistance]
    let l_source = 0*frequency + @lsrc[inductance]
    let c_source = 0*frequency + @csrc[capacitance]
    wrdata noise_source_{$number}.dat inoise_spectrum r_source l_source c_source
    setplot const
end
.endc
.end
