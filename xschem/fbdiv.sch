v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider, 1:1 from 36 equal rppd units, clamp tap one unit below FB} 0 -520 0 0 0.4 0.4 {}
T {2/6 um units of about 0.8 kohm, 29 kohm in all: about 41 uA at 1.2 V,
which is most of the pass device's floor current and keeps the FB pole
far above the loop crossing; TAP = 17/36 of VOUT, so the clamp level is
36/17 x 0.6 V = 1.271 V; 2 um wide for about the area of the former 1/14 um
units; interleave the halves in layout} 0 -460 0 0 0.2 0.2 {}
T {end dummies} 0 460 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -300 -270 0 0 {name=p2 lab=FB}
C {opin.sym} -300 -240 0 0 {name=p3 lab=TAP}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=a1}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 100 -70 0 1 {name=l4 lab=a2}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R3 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l5 lab=a2}
C {lab_pin.sym} 200 -70 0 1 {name=l6 lab=a3}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R4 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l7 lab=a3}
C {lab_pin.sym} 300 -70 0 1 {name=l8 lab=a4}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R5 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l9 lab=a4}
C {lab_pin.sym} 400 -70 0 1 {name=l10 lab=a5}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R6 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l11 lab=a5}
C {lab_pin.sym} 500 -70 0 1 {name=l12 lab=a6}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R7 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l13 lab=a6}
C {lab_pin.sym} 600 -70 0 1 {name=l14 lab=a7}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R8 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l15 lab=a7}
C {lab_pin.sym} 700 -70 0 1 {name=l16 lab=a8}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R9 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l17 lab=a8}
C {lab_pin.sym} 800 -70 0 1 {name=l18 lab=a9}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=R10 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 1 {name=l19 lab=a9}
C {lab_pin.sym} 900 -70 0 1 {name=l20 lab=a10}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R11 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l21 lab=a10}
C {lab_pin.sym} 1000 -70 0 1 {name=l22 lab=a11}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R12 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 1 {name=l23 lab=a11}
C {lab_pin.sym} 1100 -70 0 1 {name=l24 lab=a12}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R13 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l25 lab=a12}
C {lab_pin.sym} 1200 -70 0 1 {name=l26 lab=a13}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=R14 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 1 {name=l27 lab=a13}
C {lab_pin.sym} 1300 -70 0 1 {name=l28 lab=a14}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=R15 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l29 lab=a14}
C {lab_pin.sym} 1400 -70 0 1 {name=l30 lab=a15}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=R16 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l31 lab=a15}
C {lab_pin.sym} 1500 -70 0 1 {name=l32 lab=a16}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=R17 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l33 lab=a16}
C {lab_pin.sym} 1600 -70 0 1 {name=l34 lab=a17}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=R18 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -130 0 1 {name=l35 lab=a17}
C {lab_pin.sym} 1700 -70 0 1 {name=l36 lab=FB}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R19 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l37 lab=FB}
C {lab_pin.sym} 0 230 0 1 {name=l38 lab=TAP}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R20 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 1 {name=l39 lab=TAP}
C {lab_pin.sym} 100 230 0 1 {name=l40 lab=b1}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R21 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 200 230 0 1 {name=l42 lab=b2}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R22 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l43 lab=b2}
C {lab_pin.sym} 300 230 0 1 {name=l44 lab=b3}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R23 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l45 lab=b3}
C {lab_pin.sym} 400 230 0 1 {name=l46 lab=b4}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R24 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l47 lab=b4}
C {lab_pin.sym} 500 230 0 1 {name=l48 lab=b5}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R25 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l49 lab=b5}
C {lab_pin.sym} 600 230 0 1 {name=l50 lab=b6}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R26 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 1 {name=l51 lab=b6}
C {lab_pin.sym} 700 230 0 1 {name=l52 lab=b7}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R27 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l53 lab=b7}
C {lab_pin.sym} 800 230 0 1 {name=l54 lab=b8}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R28 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l55 lab=b8}
C {lab_pin.sym} 900 230 0 1 {name=l56 lab=b9}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R29 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l57 lab=b9}
C {lab_pin.sym} 1000 230 0 1 {name=l58 lab=b10}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=R30 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 1 {name=l59 lab=b10}
C {lab_pin.sym} 1100 230 0 1 {name=l60 lab=b11}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R31 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l61 lab=b11}
C {lab_pin.sym} 1200 230 0 1 {name=l62 lab=b12}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R32 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l63 lab=b12}
C {lab_pin.sym} 1300 230 0 1 {name=l64 lab=b13}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R33 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l65 lab=b13}
C {lab_pin.sym} 1400 230 0 1 {name=l66 lab=b14}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R34 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=l67 lab=b14}
C {lab_pin.sym} 1500 230 0 1 {name=l68 lab=b15}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R35 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l69 lab=b15}
C {lab_pin.sym} 1600 230 0 1 {name=l70 lab=b16}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=R36 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 1 {name=l71 lab=b16}
C {lab_pin.sym} 1700 230 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RD1 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 0 590 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 560 0 0 {name=RD2 w=2e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 530 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 100 590 0 1 {name=l76 lab=VSS}
T {wire loads} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 560 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 530 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 400 590 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 560 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l79 lab=TAP}
C {lab_pin.sym} 500 590 0 1 {name=l80 lab=VSS}
