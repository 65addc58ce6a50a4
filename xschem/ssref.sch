v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {soft-start reference: series switch, rhigh and cmim filter, discharge} 0 -620 0 0 0.4 0.4 {}
T {HOLD = not (ENI and RDY)} -400 -520 0 0 0.2 0.2 {}
T {the switch opens while HOLD is high, so a disabled
regulator draws no current from VREF} 100 -520 0 0 0.2 0.2 {}
T {R_ss 42 um of rhigh (about 125 kohm) and C_ss 9.6 pF:
tau about 1.2 us at tt; C_ss is over 50 times the
gate capacitance of the pair's reference side} 500 -520 0 0 0.2 0.2 {}
T {VREFF at VSS until the bias is up} 900 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -600 0 0 {name=p3 lab=ENI}
C {ipin.sym} -300 -570 0 0 {name=p4 lab=RDY}
C {iopin.sym} -200 -600 0 0 {name=p5 lab=VREF}
C {opin.sym} -200 -570 0 0 {name=p6 lab=VREFF}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=Mh1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=ENI}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=HOLD}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -400 0 0 {name=Mh2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -430 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -170 -400 0 0 {name=l6 lab=RDY}
C {lab_pin.sym} -130 -370 0 1 {name=l7 lab=HOLD}
C {lab_pin.sym} -130 -400 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=Mh3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l9 lab=HOLD}
C {lab_pin.sym} -320 -250 0 0 {name=l10 lab=ENI}
C {lab_pin.sym} -280 -220 0 1 {name=l11 lab=h1}
C {lab_pin.sym} -280 -250 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -130 0 0 {name=Mh4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -160 0 1 {name=l13 lab=h1}
C {lab_pin.sym} -320 -130 0 0 {name=l14 lab=RDY}
C {lab_pin.sym} -280 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -280 -130 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 -400 0 0 {name=Mg1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -430 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} -70 -400 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} -30 -370 0 1 {name=l19 lab=GO}
C {lab_pin.sym} -30 -400 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 -250 0 0 {name=Mg2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -280 0 1 {name=l21 lab=GO}
C {lab_pin.sym} -70 -250 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} -30 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -30 -250 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=Msn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l25 lab=VREF}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=GO}
C {lab_pin.sym} 220 -270 0 1 {name=l27 lab=sw}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -300 0 0 {name=Msp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -330 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 330 -300 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 370 -270 0 1 {name=l31 lab=sw}
C {lab_pin.sym} 370 -300 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=Rss w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l33 lab=sw}
C {lab_pin.sym} 600 -270 0 1 {name=l34 lab=VREFF}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=Css model=cap_cmim w=40e-6 l=40e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l35 lab=VREFF}
C {lab_pin.sym} 800 -120 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=Mdis l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l37 lab=VREFF}
C {lab_pin.sym} 980 -150 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 1020 -120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l40 lab=VSS}
T {wire loads} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l41 lab=VREFF}
C {lab_pin.sym} 0 130 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 100 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l43 lab=sw}
C {lab_pin.sym} 100 130 0 1 {name=l44 lab=VSS}
