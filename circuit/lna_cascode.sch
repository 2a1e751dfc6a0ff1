v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_cascode.sch  --  cascode pair, replica, cascode gate and decoupling
------------------------------------------------------------} -220 -430 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=G}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=S}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=D}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=VB}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=ENB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=VSS}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=VSSO}
T {input device} 60 -90 0 0 0.2 0.2 {}
T {20 x 3 x 2 um: Cgs 0.18 pF for QL = 2.67 at 5.825 GHz,
7.5 mA, R_g 63 ohm / 20 = 3.2 ohm} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[19:0] l=0.13u w=6u ng=3 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {cascode, same array as M1 to share its layout} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -200 0 0 {name=M2[19:0] l=0.13u w=6u ng=3 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {replica, one M1 unit in the middle of its row:
3 fingers of M1's 60, ratio 20, 0.375 mA} 460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=MB l=0.13u w=6u ng=3 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {replica cascode, 15 x 2 um: MB's 1.5 times, so 12.5 uA/um
as before and the same VDSAT of 0.2 V} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 100 0 0 {name=MBC l=0.13u w=30u ng=15 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=G2B}
C {lab_pin.sym} 420 130 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=VSS}
T {cascode gate feed, 2 kohm: with CG2 an 8 ns low-pass from VDD} 460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RG2 w=0.5e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=G2}
T {4 pF: 7 ohm at 5.8 GHz holds G2 at AC ground} 660 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CG2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l15 lab=G2}
C {lab_pin.sym} 600 -170 0 0 {name=l16 lab=VSSO}
T {supply decoupling, 2 x 5 pF: 2.7 ohm at 5.8 GHz} 660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDEC[1:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=VSSO}
T {snubber, 4 x 5 pF in series with 5 ohm} 860 -90 0 0 0.2 0.2 {}
T {damps the 1 nH supply bond wire against the decoupling near 1.1 GHz} 860 -70 0 0 0.2 0.2 {}
T {twice the direct 10 pF, which the 0.1 nH VSS return needs} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CSNB[3:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=SNB}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=RSNB w=4e-6 l=1.8e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=SNB}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSSO}
T {replica cascode gate, VB + 0.6 (VDD - VB)} 1160 -290 0 0 0.2 0.2 {}
T {G2 at VDD would put MBC in triode at 1.32 V,
and the 2.2 uA it draws adds 0.6 % to the replica current} 1160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -150 0 0 {name=RA w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -180 0 0 {name=l27 lab=HEADER}
C {lab_pin.sym} 1200 -120 0 0 {name=l28 lab=G2B}
C {sg13g2_pr/rhigh.sym} 1200 -50 0 0 {name=RBB w=0.5e-6 l=46e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -80 0 0 {name=l29 lab=G2B}
C {lab_pin.sym} 1200 -20 0 0 {name=l30 lab=VB}
T {divider header, 2 um: off while ENB is high, so the divider draws
4 nA instead of 4.8 uA with EN low (tt, schematic, cell alone)} 1460 -270 0 0 0.2 0.2 {}
T {on, it drops 1.8 mV and moves G2B by 1.1 mV, 0.1 %, so RA
keeps its 30 um (cascode bench, extracted, tt)} 1460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1520 -120 0 0 {name=l32 lab=HEADER}
C {lab_pin.sym} 1480 -150 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1520 -150 0 0 {name=l34 lab=VDD}
