v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider, 1:1 from eight equal rppd units} 0 -420 0 0 0.4 0.4 {}
T {3.7 kohm units, 29.5 kohm in all: about 40 uA at 1.2 V, which is
most of the pass device's floor current and keeps the FB pole
far above the loop crossing; interleave the halves in layout} 0 -360 0 0 0.2 0.2 {}
T {end dummies} 900 -250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -300 -270 0 0 {name=p2 lab=FB}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=a1}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 100 -70 0 1 {name=l4 lab=a2}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R3 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l5 lab=a2}
C {lab_pin.sym} 200 -70 0 1 {name=l6 lab=a3}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R4 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l7 lab=a3}
C {lab_pin.sym} 300 -70 0 1 {name=l8 lab=FB}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R5 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l9 lab=FB}
C {lab_pin.sym} 400 -70 0 1 {name=l10 lab=b1}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R6 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l11 lab=b1}
C {lab_pin.sym} 500 -70 0 1 {name=l12 lab=b2}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R7 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l13 lab=b2}
C {lab_pin.sym} 600 -70 0 1 {name=l14 lab=b3}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R8 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l15 lab=b3}
C {lab_pin.sym} 700 -70 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=RD1 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 900 -70 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RD2 w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1000 -70 0 1 {name=l20 lab=VSS}
T {wire load} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 140 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l21 lab=FB}
C {lab_pin.sym} 0 170 0 1 {name=l22 lab=VSS}
