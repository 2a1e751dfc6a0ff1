* bias  --  lna_bias alone, loaded by its next stage, EN rising
* ------------------------------------------------------------------------------
* bias.sp  --  start-up, idle current and gate-feed resistance of the bias
* ------------------------------------------------------------------------------

* enable edge in ns (the run ends at 2100 ns). EN stays low for 400 ns, so
* the idle current is read from 300 ns on, once the supply ramp has settled.
.param t_en   = 400

* supply ramps in 10 ns, through bond wire and ground return
Vsup   vsup   0      pwl(0 0 10n {vdd})
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1
Vref   vref   0      {vdd}

* enable rises with a 1 ns edge behind 1 kohm
Ven    ven    0      pwl(0 0 {t_en*1n} 0 {t_en*1n+1n} {vdd})
Ren    ven    en     1k

* block under test, its supply and VB currents read at its pins
Vpin   vdd_a  vdd_dut  0
Xdut   en  vbp  g  enb  vdd_dut  vss_a  lna_bias
Vvb    vbp  vb  0

* ------------------------------------------------------------------------------
* next stage as kit devices
* ------------------------------------------------------------------------------
* replica and its cascode as in lna_cascode, MBC's gate on the RA/RBB divider,
* whose header MPD is off while ENB is high
XMB    xb     vb     vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XMBC   vb     g2b    xb     vss_a  sg13_lv_nmos w=30u l=0.13u ng=15 rfmode=1
XMPD   hdr    enb    vdd_a  vdd_a  sg13_lv_pmos w=2u l=0.13u ng=1
XRA    hdr    g2b    vss_a  rhigh w=0.5e-6 l=30e-6 b=0
XRBB   g2b    vb     vss_a  rhigh w=0.5e-6 l=46e-6 b=0

* Cin as in lna_match, its far side on the 50 ohm source
XCin   g      rfin   cap_cmim w=40.7e-6 l=40.7e-6
Rsrc   rfin   0      50

* M1's gate capacitance from its 20 instances themselves, their drains held
* by a source at the level of node X in the lna schematic at tt (0.43 V)
Vx     x      vss_a  0.43
XM1_1  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_2  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_3  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_4  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_5  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_6  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_7  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_8  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_9  x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_10 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_11 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_12 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_13 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_14 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_15 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_16 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_17 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_18 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_19 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1
XM1_20 x  g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1

* sense copy of one M1 instance, its drain current read through 0 V
Vsense vdd_a  dsense 0
XMS    dsense g  vss_a  vss_a  sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1

* ------------------------------------------------------------------------------
* gate-feed resistance at DC
* ------------------------------------------------------------------------------
* A second copy, enabled, has VB and G forced 50 mV apart. RB's current is then
* the current of the G source, because only RB and the clamp (off) reach G.
Vsup2  vdd2   0      {vdd}
Vvb2   vb2    0      0.6
Vg2    g2f    0      0.55
Xrb    vdd2   vb2  g2f  enb2  vdd2  0  lna_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rb_volts = v(vb2) - v(g2f)
let rb_amps = i(Vg2)
echo "$&rb_volts $&rb_amps" > bias_rb.txt
tran 1n 2100n
let i_sense = i(Vsense)
let i_block = i(Vpin)
let vdd_v = v(vref)[0]
let i_vb = i(Vvb)
wrdata bias_wave.dat v(en) i_sense i_block
wrdata bias_vb.dat i_vb
echo "$&vdd_v 0.375 2000 2100" > bias_info.txt
echo "300 400" > bias_idle.txt
.endc
.end
