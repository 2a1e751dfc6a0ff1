* headroom  --  VDS above VDSAT of the signal and bias devices
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice
* ------------------------------------------------------------------------------
* headroom.sp  --  operating point of the schematic, EN high, ports at 50 ohm
* ------------------------------------------------------------------------------
* Runs on the schematic only (signoff sim --schematic), because it probes
* devices by name and the extracted netlist splits and renumbers them.

* supply, bond wire and ground returns
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  0.1n
Rgndo  vgndo  0      0.1

* enable high behind 1 kohm
Ven    ven    0      {vdd}
Ren    ven    en_a   1k

* ports
Rsrc   rfin   0      50
Rload  rfout  0      50
Xdut   rfin  rfout  en_a  vdd_a  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

.control
set num_threads=1
op
echo "M1 M2 MB MBC MP3" > headroom_devices.txt
show n.xdut.xcascode.xm1[0].nsg13_lv_nmos   : vds vdss ids > headroom_show.txt
show n.xdut.xcascode.xm2[0].nsg13_lv_nmos   : vds vdss ids >> headroom_show.txt
show n.xdut.xcascode.xmb.nsg13_lv_nmos      : vds vdss ids >> headroom_show.txt
show n.xdut.xcascode.xmbc.nsg13_lv_nmos     : vds vdss ids >> headroom_show.txt
show n.xdut.xbias.xmp3.nsg13_lv_pmos        : vds vdss ids >> headroom_show.txt
.endc
.end
