v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_bias.sch  --  constant-gm bias, enable and gate clamp
------------------------------------------------------------} -320 -860 0 0 0.3 0.3 {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=EN}
C {iopin.sym} -300 -520 0 0 {name=p2 lab=VB}
C {iopin.sym} -300 -480 0 0 {name=p3 lab=G}
C {opin.sym} -300 -440 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p6 lab=VSS}
T {reference} -20 -640 0 0 0.3 0.3 {}
T {VB mirror, gate feed and clamp} 580 -640 0 0 0.3 0.3 {}
T {start-up} -20 380 0 0 0.3 0.3 {}
T {enable} 1280 380 0 0 0.3 0.3 {}
T {4 x 2 / 0.5 um, 40 uA
0.5 um keeps VP quick at start} -20 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -430 20 -470 {}
N 20 -370 20 -330 {}
N 20 -400 110 -400 {}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VN}
C {lab_pin.sym} 110 -400 0 1 {name=l4 lab=VDD}
T {matched to MP1, diode side} 280 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -430 320 -470 {}
N 320 -370 320 -330 {}
N 320 -400 410 -400 {}
C {lab_pin.sym} 320 -470 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=VP}
C {lab_pin.sym} 410 -400 0 1 {name=l8 lab=VDD}
T {38 fingers of MP1's 4 for the 3-finger replica's 0.375 mA:
0.366 mA at tt, one finger less than the ratio, for M1's
50 mV above VDSAT at ss_hot; 13 + 12 + 13 between MP1 and MP2} 580 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.5u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -430 620 -470 {}
N 620 -370 620 -330 {}
N 620 -400 710 -400 {}
C {lab_pin.sym} 620 -470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 620 -330 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 710 -400 0 1 {name=l12 lab=VDD}
T {8 x 4.5 um, about 18 ohm on
and 20 fF at G when off} 880 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MC l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -430 920 -470 {}
N 920 -370 920 -330 {}
N 920 -400 1010 -400 {}
C {lab_pin.sym} 920 -470 0 1 {name=l13 lab=G}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 920 -330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1010 -400 0 1 {name=l16 lab=VSS}
T {2 x 2 / 1 um, moderate
inversion at 40 uA} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -130 20 -170 {}
N 20 -70 20 -30 {}
N 20 -100 110 -100 {}
C {lab_pin.sym} 20 -170 0 1 {name=l17 lab=VN}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=VN}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 110 -100 0 1 {name=l20 lab=VSS}
T {K = 4, 8 fingers of
MN1's 2} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -130 320 -170 {}
N 320 -70 320 -30 {}
N 320 -100 410 -100 {}
C {lab_pin.sym} 320 -170 0 1 {name=l21 lab=VP}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=VN}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=VR}
C {lab_pin.sym} 410 -100 0 1 {name=l24 lab=VSS}
T {about 2 pF, 14 ohm at 5.8 GHz
and 6 ns of the start} 580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
N 600 -130 600 -170 {}
N 600 -70 600 -30 {}
C {lab_pin.sym} 600 -170 0 1 {name=l25 lab=VB}
C {lab_pin.sym} 600 -30 0 1 {name=l26 lab=VSS}
T {31 kohm at tt, 21 kohm at bcs and 85 C,
the gate noise share needs 20 kohm} 880 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=RB w=0.5e-6 l=9.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 900 -130 900 -170 {}
N 900 -70 900 -30 {}
C {lab_pin.sym} 900 -170 0 1 {name=l27 lab=VB}
C {lab_pin.sym} 900 -30 0 1 {name=l28 lab=G}
T {1.6 kohm rppd and 1.4 kohm rsil set 40 uA at tt
rsil's +3100 ppm/K offsets the mobility at -40 C, and a
smaller share of it holds the core current at 85 C} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1 w=2e-6 l=12.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 170 300 130 {}
N 300 230 300 270 {}
C {lab_pin.sym} 300 130 0 1 {name=l29 lab=VR}
C {lab_pin.sym} 300 270 0 1 {name=l30 lab=VR2}
T {R1B: 10 x 9.6 um in series, 1.4 kohm,
in segments that the layout draws side by side} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 340 0 0 {name=R1B0 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 310 0 1 {name=l30b0 lab=VR2}
C {lab_pin.sym} 300 370 0 1 {name=l30c0 lab=RS1}
C {sg13g2_pr/rsil.sym} 380 340 0 0 {name=R1B1 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 310 0 1 {name=l30b1 lab=RS1}
C {lab_pin.sym} 380 370 0 1 {name=l30c1 lab=RS2}
C {sg13g2_pr/rsil.sym} 460 340 0 0 {name=R1B2 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 310 0 1 {name=l30b2 lab=RS2}
C {lab_pin.sym} 460 370 0 1 {name=l30c2 lab=RS3}
C {sg13g2_pr/rsil.sym} 540 340 0 0 {name=R1B3 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 310 0 1 {name=l30b3 lab=RS3}
C {lab_pin.sym} 540 370 0 1 {name=l30c3 lab=RS4}
C {sg13g2_pr/rsil.sym} 620 340 0 0 {name=R1B4 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 310 0 1 {name=l30b4 lab=RS4}
C {lab_pin.sym} 620 370 0 1 {name=l30c4 lab=RS5}
C {sg13g2_pr/rsil.sym} 700 340 0 0 {name=R1B5 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 310 0 1 {name=l30b5 lab=RS5}
C {lab_pin.sym} 700 370 0 1 {name=l30c5 lab=RS6}
C {sg13g2_pr/rsil.sym} 780 340 0 0 {name=R1B6 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 310 0 1 {name=l30b6 lab=RS6}
C {lab_pin.sym} 780 370 0 1 {name=l30c6 lab=RS7}
C {sg13g2_pr/rsil.sym} 860 340 0 0 {name=R1B7 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 310 0 1 {name=l30b7 lab=RS7}
C {lab_pin.sym} 860 370 0 1 {name=l30c7 lab=RS8}
C {sg13g2_pr/rsil.sym} 940 340 0 0 {name=R1B8 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 310 0 1 {name=l30b8 lab=RS8}
C {lab_pin.sym} 940 370 0 1 {name=l30c8 lab=RS9}
C {sg13g2_pr/rsil.sym} 1020 340 0 0 {name=R1B9 w=0.5e-6 l=9.6e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 310 0 1 {name=l30b9 lab=RS9}
C {lab_pin.sym} 1020 370 0 1 {name=l30c9 lab=VSS}
T {arms START while EN is low
minimum size} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 20 530 {}
N 20 630 20 670 {}
N 20 600 110 600 {}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=START}
C {lab_pin.sym} 110 600 0 1 {name=l34 lab=VDD}
T {0.15 / 1 um, 5 uA, so MN5
flips START near VN = 0.4 V} 280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 570 320 530 {}
N 320 630 320 670 {}
N 320 600 410 600 {}
C {lab_pin.sym} 320 530 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l36 lab=DONE}
C {lab_pin.sym} 320 670 0 1 {name=l37 lab=START}
C {lab_pin.sym} 410 600 0 1 {name=l38 lab=VDD}
T {1/16 of MP2, raises DONE
once the reference runs} 580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 570 620 530 {}
N 620 630 620 670 {}
N 620 600 710 600 {}
C {lab_pin.sym} 620 530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l40 lab=VP}
C {lab_pin.sym} 620 670 0 1 {name=l41 lab=DONE}
C {lab_pin.sym} 710 600 0 1 {name=l42 lab=VDD}
T {1 / 0.13 um, strong kick
from VP into VN, set by MP2} -20 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 870 20 830 {}
N 20 930 20 970 {}
N 20 900 110 900 {}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=VP}
C {lab_pin.sym} -20 900 0 0 {name=l44 lab=START}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=KICK}
C {lab_pin.sym} 110 900 0 1 {name=l46 lab=VSS}
T {as MN3, breaks the kick
path while EN is low} 280 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 870 320 830 {}
N 320 930 320 970 {}
N 320 900 410 900 {}
C {lab_pin.sym} 320 830 0 1 {name=l47 lab=KICK}
C {lab_pin.sym} 280 900 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 320 970 0 1 {name=l49 lab=VN}
C {lab_pin.sym} 410 900 0 1 {name=l50 lab=VSS}
T {1 / 0.5 um, pulls START low
once VN is near its final value} 580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 870 620 830 {}
N 620 930 620 970 {}
N 620 900 710 900 {}
C {lab_pin.sym} 620 830 0 1 {name=l51 lab=START}
C {lab_pin.sym} 580 900 0 0 {name=l52 lab=VN}
C {lab_pin.sym} 620 970 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 710 900 0 1 {name=l54 lab=VSS}
T {minimum size, holds DONE
low while START is high} 880 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 870 920 830 {}
N 920 930 920 970 {}
N 920 900 1010 900 {}
C {lab_pin.sym} 920 830 0 1 {name=l55 lab=DONE}
C {lab_pin.sym} 880 900 0 0 {name=l56 lab=START}
C {lab_pin.sym} 920 970 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1010 900 0 1 {name=l58 lab=VSS}
T {holds VP at VDD while
EN is low, minimum length} 1280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 570 1320 530 {}
N 1320 630 1320 670 {}
N 1320 600 1410 600 {}
C {lab_pin.sym} 1320 530 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1280 600 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 1320 670 0 1 {name=l61 lab=VP}
C {lab_pin.sym} 1410 600 0 1 {name=l62 lab=VDD}
T {inverter, 2 um drives the clamp gate
in under 1 ns, and ENB also switches
the replica divider's header off} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 570 1620 530 {}
N 1620 630 1620 670 {}
N 1620 600 1710 600 {}
C {lab_pin.sym} 1620 530 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=EN}
C {lab_pin.sym} 1620 670 0 1 {name=l65 lab=ENB}
C {lab_pin.sym} 1710 600 0 1 {name=l66 lab=VDD}
T {holds VN at VSS while
EN is low, minimum length} 1280 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 870 1320 830 {}
N 1320 930 1320 970 {}
N 1320 900 1410 900 {}
C {lab_pin.sym} 1320 830 0 1 {name=l67 lab=VN}
C {lab_pin.sym} 1280 900 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 1320 970 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1410 900 0 1 {name=l70 lab=VSS}
T {inverter, half of MP8} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 870 1620 830 {}
N 1620 930 1620 970 {}
N 1620 900 1710 900 {}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=ENB}
C {lab_pin.sym} 1580 900 0 0 {name=l72 lab=EN}
C {lab_pin.sym} 1620 970 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1710 900 0 1 {name=l74 lab=VSS}
