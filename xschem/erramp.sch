v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier: gm1, gm2, their feedforward copies, Cm1 and Cm2} -200 -420 0 0 0.4 0.4 {}
T {Butterworth sizing at ss_hot and 0.1 mA (151 uA in the pass device), gm from the block runs:
gm1 = 25 uS, gm2 = 106 uS, gm3 = 2.14 mS, CL = COUT 23.8 pF (slow cmim) + domain 10 pF = 34 pF
Cm1 = 4 (gm1/gm3) CL = 1.59 pF, drawn 20 x 53 um
Cm2 = 2 (gm2/gm3) CL = 3.36 pF, drawn 40 x 56 um, over three times the pass gate's 0.9 pF} -200 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=ENI}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VREFF}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=FB}
C {opin.sym} -400 10 0 0 {name=p8 lab=PG}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VOUT}
C {stage1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -100 -60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -40 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=VREFF}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=V1}
C {lab_pin.sym} 100 20 0 1 {name=l8 lab=VOUT}
C {stage2.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -80 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 300 -60 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 300 -40 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 300 -20 0 0 {name=l12 lab=ENI}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=V1}
C {lab_pin.sym} 500 -20 0 1 {name=l14 lab=PG}
C {lab_pin.sym} 500 20 0 1 {name=l15 lab=VOUT}
T {bottom plates on VOUT, the low-impedance side} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cm1 model=cap_cmim w=20e-6 l=53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l16 lab=V1}
C {lab_pin.sym} 0 290 0 1 {name=l17 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=Cm2 model=cap_cmim w=40e-6 l=56e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 1 {name=l18 lab=PG}
C {lab_pin.sym} 200 290 0 1 {name=l19 lab=VOUT}
T {wire loads} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 260 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l20 lab=FB}
C {lab_pin.sym} 400 290 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 260 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l22 lab=VREFF}
C {lab_pin.sym} 500 290 0 1 {name=l23 lab=VSS}
