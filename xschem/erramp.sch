v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier: gm1, gm2, their feedforward copies, Cm1 and Cm2} -200 -480 0 0 0.4 0.4 {}
T {Butterworth sizing at the no-load floor, ss_hot, CL = COUT 23.8 pF (slow cmim) + domain 1 nF = 1.024 nF.
gm1 = 7.37 uS (ampgm, erramp extracted), gm2 = 37.1 uS and gm3 = 0.93 mS at 53 uA in the pass device
(operating point of the loop bench, no load, 1 nF):
Cm1 = 4 (gm1/gm3) CL = 32 pF and Cm2 = 2 (gm2/gm3) CL = 81 pF would take 114 pF, twice the 60 pF budget.
We draw Cm1 = 12 and Cm2 = 14 units of 30 x 30 um (17.9 and 20.9 pF at the slow corner, 38.8 pF in all):
gmf2 and the replica bias keep the non-dominant poles far enough out that the loop bench gives at least
55 deg at every load, corner and domain end with these, and a 34 kHz crossing at the floor at ss_cold.
Cm2 is eight times the pass gate's 2.7 pF at 5 mA.} -200 -450 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=ENB}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=RDY}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=VREFF}
C {ipin.sym} -400 10 0 0 {name=p8 lab=FB}
C {opin.sym} -400 40 0 0 {name=p9 lab=PG}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VOUT}
C {iopin.sym} -400 100 0 0 {name=p11 lab=ISNS1}
C {iopin.sym} -400 130 0 0 {name=p12 lab=ISNS2}
C {ipin.sym} -400 160 0 0 {name=p13 lab=ENI}
C {ipin.sym} -400 190 0 0 {name=p14 lab=PGMAX}
C {stage1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -100 -60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -40 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=ENB}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=VREFF}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=V1}
C {lab_pin.sym} 100 20 0 1 {name=l8 lab=VOUT}
C {lab_pin.sym} 100 60 0 1 {name=l9 lab=ISNS1}
C {stage2.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -80 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} 300 -60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 -40 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 300 -20 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=RDY}
C {lab_pin.sym} 300 20 0 0 {name=l15 lab=V1}
C {lab_pin.sym} 300 40 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 300 60 0 0 {name=l24 lab=ENI}
C {lab_pin.sym} 300 80 0 0 {name=l25 lab=FB}
C {lab_pin.sym} 300 100 0 0 {name=l26 lab=VREFF}
C {lab_pin.sym} 300 120 0 0 {name=l27 lab=PGMAX}
C {lab_pin.sym} 500 -20 0 1 {name=l16 lab=PG}
C {lab_pin.sym} 500 20 0 1 {name=l17 lab=VOUT}
C {lab_pin.sym} 500 60 0 1 {name=l18 lab=ISNS2}
T {top plates on V1 and PG, bottom plates on VOUT} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cm1 model=cap_cmim w=30e-6 l=30e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l19 lab=V1}
C {lab_pin.sym} 0 330 0 1 {name=l20 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=Cm2 model=cap_cmim w=30e-6 l=30e-6 m=14 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 200 330 0 1 {name=l22 lab=VOUT}
