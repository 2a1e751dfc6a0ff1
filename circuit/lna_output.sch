v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_output.sch  --  output tap, damping and drain clamp
------------------------------------------------------------} -220 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=D}
C {opin.sym} -200 -160 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=OSH}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSSO}
T {tap: 50 ohm up to the tank's loss} 30 -225 0 0 0.2 0.2 {}
T {10.5 um with C2 at 12.5 um: the tap that keeps K above 1 with 0.25 nH returns at Q 15
with the clamp's well on D; a centred tank (C1 11.5 or 12 um) costs K} 30 -135 0 0 0.2 0.2 {}
T {top plate on D, the plate with less capacitance to VSS} 30 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=D}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=RFOUT}
T {lower tap, 50 ohm side of the transform} 230 -225 0 0 0.2 0.2 {}
T {12.5 um: Re Z at D 195 ohm at tt, within drain_load at every corner,
enough S21 at Q 8 with the well carried} 230 -165 0 0 0.2 0.2 {}
T {bottom plate on TAP, which RC2 holds near VSSO} 230 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C2 model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=RFOUT}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=TAP}
T {about 11.7 ohm (7.6 body, 2.1 each head): damps the C2 return resonance; 13 um gives more K, less S21 at Q 8} 430 -225 0 0 0.2 0.2 {}
T {rppd, within 5 % over the corners, where rsil doubles from ff cold to ss hot} 430 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RC2 w=17e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=TAP}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=VSSO}
T {low-frequency load: damps the ground-return loop below the band} 630 -225 0 0 0.2 0.2 {}
T {rsil: its low value at ff and -40 C loads most where K is least} 630 -135 0 0 0.2 0.2 {}
T {2.5 nH to VSSO outside the cell, on OSH} 630 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -200 0 0 {name=RO w=1e-6 l=2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l7 lab=RFOUT}
C {lab_pin.sym} 600 -170 0 0 {name=l8 lab=OSH}
T {drain clamp: conducts once D rises about 0.4 V above VDD} 830 -265 0 0 0.2 0.2 {}
T {well on D, so its own pairs stay near 1.1 V; 16 fingers of 5 um, a 10.1 x 7.1 um well
of less sidewall than 40 of 2 um, carried in lna_tank} 830 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MCL l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l9 lab=D}
C {lab_pin.sym} 820 -170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l12 lab=D}
