* stress  --  peak terminal voltages of the core under a strong 5.825 GHz tone
* ------------------------------------------------------------------------------
* stress.sp  --  overstress of the core, EN high and low, held tone levels
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* input levels, dBm
.param p1 = -30
.param p2 = -20
.param p3 = -15
.param p4 = -10
.param p5 = -5
.param p6 = -3
.param p7 = 0

* schedule: a quiet start, short steps, then the top level held
.param t_rest = 2n
.param t_step = 4n
.param t_edge = 0.1n

* Hold of the top level. The gate feed (RB from VB and the gate's
* capacitance) settles with about 60 ns, so any bias drift under the tone
* needs over three time constants to show. The -3 dBm step gets 4 ns like
* the others: holding it too doubled the EN high run. CI's rows hold 20 ns,
* and make stress_hold runs this default as a record.
.param t_hold = 200n

* Length of the EN low run. With EN low the gate feed is off and MC holds G
* at VSS. In 200 ns runs at tt, at 0 and +10 dBm, every saved node but the
* idle replica's (VB, XB, G2B and the header) kept the same peaks from 10 ns
* to the end within 10 mV; the replica's drifted by at most 20 mV over the
* 200 ns, far from any rating. 50 ns is five times that settling, at a
* quarter of the run time.
.param t_low = 50n

* level starts and the end of the EN high run
.param t1 = {t_rest}
.param t2 = {t1 + t_step}
.param t3 = {t2 + t_step}
.param t4 = {t3 + t_step}
.param t5 = {t4 + t_step}
.param t6 = {t5 + t_step}
.param t7 = {t6 + t_step}
.param t8 = {t7 + t_hold}

* EN low run: one level
.param p_low = 0
.param en_on = 1

* runs made, 1 or 0
.param run_high = 1
.param run_low  = 1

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
.csparam start_1     = {t1}
.csparam start_2     = {t2}
.csparam start_3     = {t3}
.csparam start_4     = {t4}
.csparam start_5     = {t5}
.csparam start_6     = {t6}
.csparam start_7     = {t7}
.csparam stop_high   = {t8}
.csparam stop_low    = {t_low}
.csparam info_t_hold = {t_hold}
.csparam info_t_low  = {t_low}
.csparam info_p_low  = {p_low}
.csparam info_design = {design_ma}
.csparam make_high   = {run_high}
.csparam make_low    = {run_low}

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

* stepped tone amplitude, no tone before t1
Vamp   amp    0      pwl(0 0 {t1} 0 {t1+t_edge} {amp(p1)}
+                        {t2} {amp(p1)} {t2+t_edge} {amp(p2)}
+                        {t3} {amp(p2)} {t3+t_edge} {amp(p3)}
+                        {t4} {amp(p3)} {t4+t_edge} {amp(p4)}
+                        {t5} {amp(p4)} {t5+t_edge} {amp(p5)}
+                        {t6} {amp(p5)} {t6+t_edge} {amp(p6)}
+                        {t7} {amp(p6)} {t7+t_edge} {amp(p7)})
Ramp   amp    0      1meg
Btone  vs     0      v = ({en_on} > 0.5 ? v(amp) : {amp(p_low)}) * sin(2*3.14159265*5.825e9*time)
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en  vdd  vss  vsso  lna
Xpad   rfin  vdd  vss  rfin_pad

* Gear completes the large-signal runs where trapezoidal stops. KLU gave the
* same peaks as the default solver to 1 mV, in three quarters of the time.
* Steps of at most 3 ps with EN high and 4 ps with EN low (57 and 43 points
* a period of the tone). At tt the peaks at 4 ps were within 2 mV of runs at
* 2 ps, EN high and low, in about half the time; but at 4 ps the EN high runs
* at ss_cold and ff_cold stopped with 'timestep too small' just after the
* 0 dBm step, where 3 ps completes. At ff_cold every pair at 3 ps was
* within 3 mV of a run at 2 ps.
.options method=gear klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "$&level_1 $&level_2 $&level_3 $&level_4 $&level_5 $&level_6 $&level_7" > stress_levels.txt
echo "$&start_1 $&start_2 $&start_3 $&start_4 $&start_5 $&start_6 $&start_7 $&stop_high" > stress_times.txt
echo "$&info_t_hold $&info_t_low $&info_p_low $&info_design $&make_high $&make_low" > stress_info.txt

* Every net on a MOS terminal of lna_cascode and lna_bias. The post script
* takes the terminals from the schematic netlists and fails on a net missing
* here. Only these are kept, because every node over a held run takes
* gigabytes.
save i(Vsup) v(vdd) v(vss) v(en) v(xdut.g) v(xdut.s) v(xdut.d) v(xdut.vb)
+ v(xdut.xcascode.x) v(xdut.xcascode.g2) v(xdut.xcascode.g2b) v(xdut.xcascode.xb) v(xdut.xcascode.header)
+ v(xdut.xbias.vn) v(xdut.xbias.vp) v(xdut.xbias.vr) v(xdut.xbias.start)
+ v(xdut.xbias.done) v(xdut.xbias.kick) v(xdut.enb)

* EN high
if make_high > 0.5
  tran 3p $&stop_high 0 3p
  let i_supply = -i(Vsup)
  wrdata stress_high.dat i_supply v(vdd) v(vss) v(en) v(xdut.g) v(xdut.s) v(xdut.d) v(xdut.vb)
+ v(xdut.xcascode.x) v(xdut.xcascode.g2) v(xdut.xcascode.g2b) v(xdut.xcascode.xb) v(xdut.xcascode.header)
+ v(xdut.xbias.vn) v(xdut.xbias.vp) v(xdut.xbias.vr) v(xdut.xbias.start)
+ v(xdut.xbias.done) v(xdut.xbias.kick) v(xdut.enb)
end

* EN low
if make_low > 0.5
  alterparam en_on = 0
  reset
  tran 4p $&stop_low 0 4p
  let i_supply = -i(Vsup)
  wrdata stress_low.dat i_supply v(vdd) v(vss) v(en) v(xdut.g) v(xdut.s) v(xdut.d) v(xdut.vb)
+ v(xdut.xcascode.x) v(xdut.xcascode.g2) v(xdut.xcascode.g2b) v(xdut.xcascode.xb) v(xdut.xcascode.header)
+ v(xdut.xbias.vn) v(xdut.xbias.vp) v(xdut.xbias.vr) v(xdut.xbias.start)
+ v(xdut.xbias.done) v(xdut.xbias.kick) v(xdut.enb)
end
.endc
.end
