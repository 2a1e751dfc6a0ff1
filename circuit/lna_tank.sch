v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_tank.sch  --  drain tank Ld with tapped C1 and C2
------------------------------------------------------------} -220 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {opin.sym} -200 -160 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
T {resonates at 5.825 GHz with C1 C2 and M2's drain} 30 -225 0 0 0.2 0.2 {}
C {ind_q10.sym} 0 -200 0 0 {name=Ld l=1.8n}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=D}
T {tap: 50 ohm up to the tank's loss} 230 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=D}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=RFOUT}
T {lower tap, 50 ohm side of the transform} 430 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2 model=cap_cmim w=22.8e-6 l=22.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=RFOUT}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=TAP}
T {5 ohm: damps C2 against the ground return above the band} 630 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -200 0 0 {name=RC2 w=4e-6 l=1.8e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} 600 -170 0 0 {name=l8 lab=VSS}
