v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_cin.sch  --  input DC block
------------------------------------------------------------} -220 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VSS}
T {DC block, 2.49 pF: at most 2.5 pF keeps the gate's RB C
charge within the start-up budget, reactance absorbed in Lg} 30 -225 0 0 0.2 0.2 {}
T {top plate on G: it has the lower capacitance to VSS,
which adds to the gate's} 30 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cin model=cap_cmim w=40.7e-6 l=40.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=G}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=A}
