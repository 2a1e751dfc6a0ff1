* merge_schematic.spice  --  two M1 instances of ng=3 and one M2 of ng=2
.subckt pair G S D G2 VSS
XM1[1] X G S VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1 rfmode=1
XM1[0] X G S VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1 rfmode=1
XM2 D G2 X VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XC1 G2 VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
