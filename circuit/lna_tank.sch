v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_tank.sch  --  drain tank, output tap, damping and drain clamp
------------------------------------------------------------} -220 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {opin.sym} -200 -160 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
T {1.8 nH: 660 ohm of parallel loss at Q = 10 sets the gain,
resonates at 5.825 GHz with C1 C2 and M2's drain} 30 -225 0 0 0.2 0.2 {}
C {ind_q10.sym} 0 -200 0 0 {name=Ld l=1.8n}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=D}
T {tap: 50 ohm up to the tank's loss} 230 -225 0 0 0.2 0.2 {}
T {15.5 um less the clamp's 0.1 pF at D} 230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C1 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=D}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=RFOUT}
T {lower tap, 50 ohm side of the transform} 430 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2 model=cap_cmim w=22.8e-6 l=22.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=RFOUT}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=TAP}
T {3.1 ohm: damps C2 against the ground return above the band} 630 -225 0 0 0.2 0.2 {}
T {rppd, within 5 % over the corners, where rsil doubles from ff cold to ss hot} 630 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RC2 w=65e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} 600 -170 0 0 {name=l8 lab=VSS}
T {low-frequency load: damps the ground-return loop below the band} 830 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -200 0 0 {name=RO w=1e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l10 lab=RFOUT}
C {lab_pin.sym} 800 -170 0 0 {name=l11 lab=OSH}
T {rsil: its low value at ff and -40 C loads most where K is least} 830 -135 0 0 0.2 0.2 {}
C {ind_q10.sym} 1000 -200 0 0 {name=LO l=2.5n}
C {lab_pin.sym} 1000 -230 0 0 {name=l12 lab=OSH}
C {lab_pin.sym} 1000 -170 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l14 lab=VSS}
T {drain clamp: conducts once D rises about 0.4 V above VDD} 1230 -265 0 0 0.2 0.2 {}
T {well on D, so its own pairs stay near 1.1 V} 1230 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MCL l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l15 lab=D}
C {lab_pin.sym} 1220 -170 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l18 lab=D}
