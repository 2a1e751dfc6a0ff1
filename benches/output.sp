* output  --  impedance at D of lna_output alone
* ------------------------------------------------------------------------------
* output.sp  --  tank impedance at D with the load and the stated inductors
* ------------------------------------------------------------------------------
.include ../circuit/ind_q10.spice

* ------------------------------------------------------------------------------
* Stated parts outside the block
* ------------------------------------------------------------------------------
* Ld stands for the tank inductor and 100 fF for M2's output
.param ld   = 1.8n
.param lo   = 2.5n
.param c_m2 = 100f

* MCL's n-well on D, which the extraction does not carry (as in lna_tank)
.param well_w = 10.1u
.param well_l = 7.1u

* ------------------------------------------------------------------------------
* Supply and ground returns
* ------------------------------------------------------------------------------
Vsup    vsup    0       {vdd}
Lbond   vsup    vbond   1n
Rbond   vbond   vdd_a   0.5
Lvss    vss_a   vss_r   0.1n
Rvss    vss_r   0       0.1
Lvsso   vsso_a  vsso_r  0.1n
Rvsso   vsso_r  0       0.1

* ------------------------------------------------------------------------------
* Block, load and test current
* ------------------------------------------------------------------------------
XLd     vdd_a   d       vss_a   ind_q10 l={ld}
XLO     osh     vsso_a  vss_a   ind_q10 l={lo}
Cm2     d       vss_a   {c_m2}
Xwell   d       vss_a   ddnwpsub w={well_w} l={well_l}
Rload   rfout   vss_a   50 noisy=0
Itest   vss_a   d       dc 0 ac 1
Xdut    d  rfout  osh  vdd_a  vss_a  vsso_a  lna_output

.control
set num_threads=1
save v(d)
ac lin 801 4g 8g
let z_re = real(v(d))
let z_im = imag(v(d))
meas ac re_centre find z_re at=5.825e9
meas ac im_centre find z_im at=5.825e9
meas ac f_zero    when z_im=0 fall=1
meas ac re_top    max  z_re
let f_res_ghz = f_zero/1e9
echo
echo "rd_ohm = $&re_centre"
echo "xd_ohm = $&im_centre"
echo "f_res_ghz = $&f_res_ghz"
echo "rd_peak_ohm = $&re_top"
quit 0
.endc

.end
