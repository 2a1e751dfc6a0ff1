* cin  --  series reactance and shunt capacitances of lna_cin alone
* ------------------------------------------------------------------------------
* cin.sp  --  two-port admittances of the DC block at 5.825 GHz
* ------------------------------------------------------------------------------

* One copy driven at A with G shorted, one driven at G with A shorted. The
* series branch is -1/Y21 and each shunt is Y11 + Y21 (Y22 + Y12).
Va      a1      0       dc 0 ac 1
Vg      g1      0       dc 0
Xfrom_a a1  g1  0  lna_cin

Vg2     g2      0       dc 0 ac 1
Va2     a2      0       dc 0
Xfrom_g a2  g2  0  lna_cin

.control
set num_threads=1
save i(va) i(vg) i(vg2) i(va2)
ac lin 1 5.825g 5.825g
let w     = 2*pi*frequency
let y11   = -i(va)
let y21   = -i(vg)
let y22   = -i(vg2)
let y12   = -i(va2)
let z_ser = -1/y21
let x_cin = imag(z_ser)
let r_cin = real(z_ser)
let c_ser = -1/(w*x_cin)*1e12
let c_a   = imag(y11 + y21)/w*1e15
let c_g   = imag(y22 + y12)/w*1e15
echo
echo "x_cin_ohm = $&x_cin"
echo "r_cin_ohm = $&r_cin"
echo "c_series_pf = $&c_ser"
echo "c_a_ff = $&c_a"
echo "c_g_ff = $&c_g"
quit 0
.endc

.end
