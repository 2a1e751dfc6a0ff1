* idle  --  supply current of the IP with EN low
* ------------------------------------------------------------------------------
* idle.sp  --  disabled supply current, from a transient
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* supply ramps in 10 ns, through bond wire and ground returns
Vsup   vsup   0      pwl(0 0 10n {vdd})
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  0.1n
Rgndo  vgndo  0      0.1

* EN held low behind 1 kohm
Ven    ven    0      0
Ren    ven    en     1k

* the IP's own supply pin, apart from the pad's diodes
Vmeter vdd_a  vdd_ip 0
Rsrc   rfin   0      50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd_ip  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

* an operating point with EN low may fall back to a transient one and hide
* a latch, so the current is averaged over the last 200 ns of a transient
.options method=gear reltol=1e-4

.control
set num_threads=1
save vmeter#branch
tran 1n 600n
meas tran i_idle avg vmeter#branch from=400n to=600n
let idle_ua = i_idle*1e6
echo
echo "idle_ua = $&idle_ua"
quit 0
.endc
.end
