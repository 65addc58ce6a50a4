v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm2 and gmf2: NMOS input mirrored into PG, and its copy on VOUT} 0 -520 0 0 0.4 0.4 {}
T {input and its copy: same size at the same gate,
so gmf2 = gm2 over corners; the copy's 9 uA
is part of the pass device's floor current} 40 60 0 0 0.2 0.2 {}
T {PMOS mirror 1:1 into PG} 320 -450 0 0 0.2 0.2 {}
T {sink 9 uA, nine bias units; it sets the stage
current, V1 settles where the input matches it} 500 60 0 0 0.2 0.2 {}
T {holds PG at VIN while EN is low} 720 -450 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=ENI}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=V1}
C {opin.sym} -400 -330 0 0 {name=p6 lab=PG}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mi l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=p2}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=V1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mf l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=V1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=Mp l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=p2}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=p2}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=Mo l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 480 -400 0 0 {name=l14 lab=p2}
C {lab_pin.sym} 520 -370 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 520 -400 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Ms l=2u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=Mu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=ENI}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=VIN}
T {wire loads} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=p2}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l27 lab=PG}
C {lab_pin.sym} 100 330 0 1 {name=l28 lab=VSS}
