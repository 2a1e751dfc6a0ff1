* stress  --  peak terminal voltages of the core under a strong 5.825 GHz tone
* ------------------------------------------------------------------------------
* stress.sp  --  overstress of the core, EN high and low, up to 0 dBm
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* input levels, dBm, and the time spent at each
.param p1 = -30
.param p2 = -20
.param p3 = -15
.param p4 = -10
.param p5 = -5
.param p6 = -3
.param p7 = 0
.param t_step = 4n
.param t_edge = 0.1n

* EN low run: one level, held for t_low
.param p_low  = 0
.param t_low  = 8n
.param en_on  = 1

* bias current that shows the bias is on, mA
.param design_ma = 7.9

* the post script reads the same schedule
.csparam level_1     = {p1}
.csparam level_2     = {p2}
.csparam level_3     = {p3}
.csparam level_4     = {p4}
.csparam level_5     = {p5}
.csparam level_6     = {p6}
.csparam level_7     = {p7}
.csparam info_t_step = {t_step}
.csparam info_t_low  = {t_low}
.csparam info_p_low  = {p_low}
.csparam info_design = {design_ma}
.csparam stop_high   = {7*t_step}
.csparam stop_low    = {t_low}

* open-circuit amplitude of an available power p from 50 ohm
.func amp(p) {sqrt(8*50*1e-3*pwr(10, p/10))}

* supply through bond wire, ground returns
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    1n
Rbw    vbw    vdd    0.5
Lgnd   vss    vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso   vgndo  0.1n
Rgndo  vgndo  0      0.1

* EN held from the start, so the bias is settled in the operating point
Ven    ven    0      {en_on*vdd}
Ren    ven    en     1k

* stepped tone amplitude, 0.1 ns between levels
Vamp   amp    0      pwl(0 {amp(p1)}
+                        {1*t_step} {amp(p1)} {1*t_step+t_edge} {amp(p2)}
+                        {2*t_step} {amp(p2)} {2*t_step+t_edge} {amp(p3)}
+                        {3*t_step} {amp(p3)} {3*t_step+t_edge} {amp(p4)}
+                        {4*t_step} {amp(p4)} {4*t_step+t_edge} {amp(p5)}
+                        {5*t_step} {amp(p5)} {5*t_step+t_edge} {amp(p6)}
+                        {6*t_step} {amp(p6)} {6*t_step+t_edge} {amp(p7)})
Ramp   amp    0      1meg
Btone  vs     0      v = ({en_on} > 0.5 ? v(amp) : {amp(p_low)}) * sin(2*3.14159265*5.825e9*time)
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd  vss  vsso  lna
Xpad   rfin  vdd  vss  rfin_pad

* Gear completes the large-signal runs where trapezoidal stops
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "$&level_1 $&level_2 $&level_3 $&level_4 $&level_5 $&level_6 $&level_7" > stress_levels.txt
echo "$&info_t_step $&info_p_low $&info_t_low $&info_design" > stress_info.txt

* Every net on a MOS terminal of lna_cascode and lna_bias. The post script
* takes the terminals from the schematic netlists and fails on a net missing here.
tran 2p $&stop_high 0 2p
let i_supply = -i(Vsup)
wrdata stress_high.dat i_supply v(vdd) v(vss) v(en) v(xdut.g) v(xdut.s) v(xdut.d) v(xdut.vb)
+ v(xdut.xcascode.x) v(xdut.xcascode.g2) v(xdut.xcascode.g2b) v(xdut.xcascode.xb) v(xdut.xcascode.header)
+ v(xdut.xbias.vn) v(xdut.xbias.vp) v(xdut.xbias.vr) v(xdut.xbias.start)
+ v(xdut.xbias.done) v(xdut.xbias.kick) v(xdut.enb)

alterparam en_on = 0
reset
tran 2p $&stop_low 0 2p
let i_supply = -i(Vsup)
wrdata stress_low.dat i_supply v(vdd) v(vss) v(en) v(xdut.g) v(xdut.s) v(xdut.d) v(xdut.vb)
+ v(xdut.xcascode.x) v(xdut.xcascode.g2) v(xdut.xcascode.g2b) v(xdut.xcascode.xb) v(xdut.xcascode.header)
+ v(xdut.xbias.vn) v(xdut.xbias.vp) v(xdut.xbias.vr) v(xdut.xbias.start)
+ v(xdut.xbias.done) v(xdut.xbias.kick) v(xdut.enb)
.endc
.end
