v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_match.sch  --  input match, Cin, Lg and Ls
------------------------------------------------------------} -220 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=S}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
T {DC block, 2.49 pF: at most 2.5 pF keeps the gate's RB C
charge within the start-up budget, reactance absorbed in Lg} 30 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cin model=cap_cmim w=40.7e-6 l=40.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=A}
T {QL Rs / w0 - Ls + 1 / (w0^2 Cin)} 230 -225 0 0 0.2 0.2 {}
T {2.95 nH for the schematic, 2.7 nH for the drawn core's larger Cgs} 230 -135 0 0 0.2 0.2 {}
C {ind_q10.sym} 200 -200 0 0 {name=Lg l=2.7n}
C {lab_pin.sym} 180 -200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=A}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=G}
T {w_T Ls = 50 ohm less R_Lg, R_Ls and R_g} 430 -225 0 0 0.2 0.2 {}
T {0.187 nH for the match, raised to 0.25 nH: K at ff and -40 C} 430 -135 0 0 0.2 0.2 {}
T {and Re Zin of the drawn core, whose w_T is lower} 430 -115 0 0 0.2 0.2 {}
C {ind_q10.sym} 400 -200 0 0 {name=Ls l=0.25n}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=S}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=VSS}
