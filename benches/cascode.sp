* cascode  --  replica ratio of lna_cascode alone
* ------------------------------------------------------------------------------
* cascode.sp  --  drain current of M1 against the replica's current
* ------------------------------------------------------------------------------
.include ../circuit/ind_q10.spice

* replica design current, the same at every corner
.param i_replica = 0.375m

* active fingers, as in circuit/lna_cascode.sch (dummies excluded)
.param m1_instances = 20
.param m1_fingers   = 3
.param mb_fingers   = 3
.param n_ratio      = {m1_instances*m1_fingers/mb_fingers}
.csparam n_ratio    = {n_ratio}

* drain inductor, as Ld in circuit/lna_tank.sch
.param ld = 1.8n

* supply ramps in 10 ns, through bond wire and ground return
Vsup   vsup   0      pwl(0 0 10n {vdd})
Lbw    vsup   vbw    1n
Rbw    vbw    vdd_a  0.5
Lgnd   vss_a  vgnd   0.1n
Rgnd   vgnd   0      0.1

* replica current follows the supply ramp; G joined to VB, S to the VSS pin,
* ENB low so that the divider's header is on
Iref   0      vb     pwl(0 0 10n {i_replica})
Vmvb   vb     vb_pin 0
Vmd    d      d_pin  0
XLd    vdd_a  d      vss_a  ind_q10 l={ld}
Xdut   vb  vss_a  d_pin  vb_pin  0  vdd_a  vss_a  vss_a  lna_cascode

* the MOS models stop on the supply ramp with trapezoidal integration
.options method=gear reltol=1e-4

.control
set num_threads=1
save vmvb#branch vmd#branch vb
tran 1n 400n
meas tran i_vb avg vmvb#branch from=300n to=400n
meas tran i_d  avg vmd#branch  from=300n to=400n
meas tran v_vb avg v(vb)       from=300n to=400n
let n = n_ratio
let ratio_error = 100*abs(i_d/(n*i_vb) - 1)
let i_d_ma  = i_d*1e3
let i_vb_ma = i_vb*1e3
echo
echo "ratio_error_pct = $&ratio_error"
echo "i_d_ma = $&i_d_ma"
echo "i_vb_ma = $&i_vb_ma"
echo "n_ratio = $&n"
echo "v_vb = $&v_vb"
quit 0
.endc

.end
