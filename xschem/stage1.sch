v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm1 and gmf1: symmetrical OTA, one pair, two crossed 1:1 outputs} 0 -520 0 0 0.4 0.4 {}
T {tail 2.5 uA, 2.5 bias units} 60 -430 0 0 0.2 0.2 {}
T {pair 40 um2 each for about 1 mV sigma at the input;
W/L 40 keeps it in weak inversion, so the tail
stays 150 mV below VIN at ss_cold and 1.5 V;
wells on the tail against VIN ripple} 340 -300 0 0 0.2 0.2 {}
T {diode loads and NMOS mirrors 1:1, 4 um long for the\nsame ripple reason and for their share of the offset} -20 80 0 0 0.2 0.2 {}
T {PMOS mirrors 3 um long: their gds sets the supply
ripple at V1, their gate area the mirror pole that
costs phase margin with no load} 720 -480 0 0 0.2 0.2 {}
T {V1 = source from the VREFF side, sink from the FB side} 700 220 0 0 0.2 0.2 {}
T {VOUT (gmf1) = the same outputs crossed} 1120 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=VREFF}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=FB}
C {opin.sym} -400 -300 0 0 {name=p7 lab=V1}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Mt l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=Ma l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=na}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=Mb l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VREFF}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mda l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=na}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mdb l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mnb l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Mna l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=na}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=Mpb l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 520 -370 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 520 -400 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=Mpa l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 680 -400 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 720 -370 0 1 {name=l35 lab=pa}
C {lab_pin.sym} 720 -400 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Mo1 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=V1}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Ms1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=V1}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=na}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=Mof l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 lab=pa}
C {lab_pin.sym} 1320 -170 0 1 {name=l47 lab=VOUT}
C {lab_pin.sym} 1320 -200 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=Msf l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 1280 100 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1320 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l52 lab=VSS}
T {wire loads} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 0 430 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l55 lab=na}
C {lab_pin.sym} 100 430 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l57 lab=nb}
C {lab_pin.sym} 200 430 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l59 lab=pa}
C {lab_pin.sym} 300 430 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 400 430 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l63 lab=V1}
C {lab_pin.sym} 500 430 0 1 {name=l64 lab=VSS}
