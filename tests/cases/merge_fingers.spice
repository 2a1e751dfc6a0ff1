* merge_fingers.spice  --  fingers as Magic extracts them, areas unequal on X and S
.subckt pair G S D G2 VSS
X0 x G S VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 S G x VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.50p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 x G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X3 x G S VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X4 S G x VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X5 x G S VSS sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X6 D G2 x VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X7 x G2 D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X9 G2 VSS cap_cmim l=10u w=10u
Cw0 G S 2.5e-14
Cw1 G VSS 6e-14
Cw2 x D 5.1e-14
Rfloat0 net_1_2 0 1e15
.ends
