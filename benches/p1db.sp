* p1db  --  one-tone compression at 5.825 GHz
* ------------------------------------------------------------------------------
* p1db.sp  --  gain of a stepped 5.825 GHz tone, -35 to -6 dBm
* ------------------------------------------------------------------------------
.include ../circuit/lna.spice
.include ../circuit/lna_match.spice
.include ../circuit/lna_tank.spice
.include pad.spice

* levels in 1 dB steps, each held for t_step
.param p_first = -35
.param p_steps = 30
.param t_step  = 2n
.param t_edge  = 0.05n

* the post script reads the same schedule
.csparam info_p_first = {p_first}
.csparam info_p_steps = {p_steps}
.csparam info_t_step  = {t_step}
.csparam stop_time    = {p_steps*t_step}

* supply, bond wire and ground returns
Vsup   vsup   0      {vdd}
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Lgndo  vsso_a vgndo  0.1n
Rgndo  vgndo  0      0.1

* EN held from the start, so the bias is settled in the operating point
Ven    ven    0      {vdd}
Ren    ven    en_a   1k

* tone level in dBm as a staircase, converted to the open-circuit amplitude
Vlevel level  0      pwl(0 {p_first} {t_step-t_edge} {p_first} {t_step} {p_first+1}
+                        {2*t_step-t_edge} {p_first+1} {2*t_step} {p_first+2}
+                        {3*t_step-t_edge} {p_first+2} {3*t_step} {p_first+3}
+                        {4*t_step-t_edge} {p_first+3} {4*t_step} {p_first+4}
+                        {5*t_step-t_edge} {p_first+4} {5*t_step} {p_first+5}
+                        {6*t_step-t_edge} {p_first+5} {6*t_step} {p_first+6}
+                        {7*t_step-t_edge} {p_first+6} {7*t_step} {p_first+7}
+                        {8*t_step-t_edge} {p_first+7} {8*t_step} {p_first+8}
+                        {9*t_step-t_edge} {p_first+8} {9*t_step} {p_first+9}
+                        {10*t_step-t_edge} {p_first+9} {10*t_step} {p_first+10}
+                        {11*t_step-t_edge} {p_first+10} {11*t_step} {p_first+11}
+                        {12*t_step-t_edge} {p_first+11} {12*t_step} {p_first+12}
+                        {13*t_step-t_edge} {p_first+12} {13*t_step} {p_first+13}
+                        {14*t_step-t_edge} {p_first+13} {14*t_step} {p_first+14}
+                        {15*t_step-t_edge} {p_first+14} {15*t_step} {p_first+15}
+                        {16*t_step-t_edge} {p_first+15} {16*t_step} {p_first+16}
+                        {17*t_step-t_edge} {p_first+16} {17*t_step} {p_first+17}
+                        {18*t_step-t_edge} {p_first+17} {18*t_step} {p_first+18}
+                        {19*t_step-t_edge} {p_first+18} {19*t_step} {p_first+19}
+                        {20*t_step-t_edge} {p_first+19} {20*t_step} {p_first+20}
+                        {21*t_step-t_edge} {p_first+20} {21*t_step} {p_first+21}
+                        {22*t_step-t_edge} {p_first+21} {22*t_step} {p_first+22}
+                        {23*t_step-t_edge} {p_first+22} {23*t_step} {p_first+23}
+                        {24*t_step-t_edge} {p_first+23} {24*t_step} {p_first+24}
+                        {25*t_step-t_edge} {p_first+24} {25*t_step} {p_first+25}
+                        {26*t_step-t_edge} {p_first+25} {26*t_step} {p_first+26}
+                        {27*t_step-t_edge} {p_first+26} {27*t_step} {p_first+27}
+                        {28*t_step-t_edge} {p_first+27} {28*t_step} {p_first+28}
+                        {29*t_step-t_edge} {p_first+28} {29*t_step} {p_first+29})
Rlevel level  0      1meg
Btone  vs     0      v = sqrt(8*50*1e-3*pwr(10, v(level)/10)) * sin(2*3.14159265*5.825e9*time)
Rsrc   vs     rfin   50
Rload  rfout  0      50
Xdut   rfin  rfout  en_a  vdd_a  vss_a  vsso_a  lna
Xpad   rfin  vdd_a  vss_a  rfin_pad

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "$&info_p_first $&info_p_steps $&info_t_step" > p1db_info.txt
tran 2p $&stop_time 0 2p
wrdata p1db_out.dat v(rfout)
.endc
.end
