v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm1 and gmf1: symmetrical OTA, one pair, two crossed 1:1 outputs, tail from the replica} 0 -620 0 0 0.4 0.4 {}
T {fixed floor 0.75 uA, 3/4 against the bias unit's 2/2: half a unit left
start-up at ss_cold 19.4 us from settled, a whole unit put gm1 at 15.5 uS
at ff_cold (erramp's row, at most 14); the pass replica adds I_pass/200
through ISNS1} 100 -560 0 0 0.2 0.2 {}
T {pair 40 um2 each for about 1 mV sigma at the input;
W/L 40 keeps it in weak inversion up to the 5 mA
tail, so ISNS1 stays below VIN at ss_cold and 1.5 V;
wells on the common source} 340 -380 0 0 0.2 0.2 {}
T {NMOS loads and mirrors 32/8: the copies Mnb and Mna
have their drains on the PMOS diodes, which move with
VIN, so their gds sets the 10 kHz supply rejection} -20 100 0 0 0.2 0.2 {}
T {PMOS diodes and copies 20/2: weak inversion up to
the largest tail, so pb never falls onto Mnb's drain} 720 -560 0 0 0.2 0.2 {}
T {V1 = source from the VREFF side, sink from the FB side} 700 240 0 0 0.2 0.2 {}
T {VOUT (gmf1) = the same outputs crossed} 1120 240 0 0 0.2 0.2 {}
T {slew boost: |Ia - Ib| in quarter copies, three quarters
of it back into the tail; nothing flows when balanced} 1500 -560 0 0 0.2 0.2 {}
T {holds V1 at VSS while EN is low, so stage 2 draws nothing} 1500 120 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=VREFF}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=FB}
C {opin.sym} -400 -300 0 0 {name=p7 lab=V1}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VOUT}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ISNS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 0 0 {name=Mt l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 180 -460 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 220 -430 0 1 {name=l3 lab=ISNS1}
C {lab_pin.sym} 220 -460 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=Ma l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=ISNS1}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=na}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=ISNS1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=Mb l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=ISNS1}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VREFF}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=ISNS1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mda l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l13 lab=na}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mdb l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mnb l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Mna l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=na}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=Mpb l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 520 -370 0 1 {name=l31 lab=pb}
C {lab_pin.sym} 520 -400 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=Mpa l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 680 -400 0 0 {name=l34 lab=pa}
C {lab_pin.sym} 720 -370 0 1 {name=l35 lab=pa}
C {lab_pin.sym} 720 -400 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Mo1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=V1}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Ms1 l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=V1}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=na}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=Mof l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 lab=pa}
C {lab_pin.sym} 1320 -170 0 1 {name=l47 lab=VOUT}
C {lab_pin.sym} 1320 -200 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=Msf l=8u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 1280 100 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1320 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=Mpx l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1480 -400 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1520 -370 0 1 {name=l55 lab=bx}
C {lab_pin.sym} 1520 -400 0 1 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=Mnx l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l57 lab=bx}
C {lab_pin.sym} 1480 -200 0 0 {name=l58 lab=na}
C {lab_pin.sym} 1520 -170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=Mdx l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1680 -400 0 0 {name=l62 lab=bx}
C {lab_pin.sym} 1720 -370 0 1 {name=l63 lab=bx}
C {lab_pin.sym} 1720 -400 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=Mbx l=2u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1880 -400 0 0 {name=l66 lab=bx}
C {lab_pin.sym} 1920 -370 0 1 {name=l67 lab=ISNS1}
C {lab_pin.sym} 1920 -400 0 1 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -50 0 0 {name=Mpy l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 1480 -50 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 1520 -20 0 1 {name=l71 lab=by}
C {lab_pin.sym} 1520 -50 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=Mny l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l73 lab=by}
C {lab_pin.sym} 1480 150 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1520 180 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -50 0 0 {name=Mdy l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 1680 -50 0 0 {name=l78 lab=by}
C {lab_pin.sym} 1720 -20 0 1 {name=l79 lab=by}
C {lab_pin.sym} 1720 -50 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -50 0 0 {name=Mby l=2u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 1880 -50 0 0 {name=l82 lab=by}
C {lab_pin.sym} 1920 -20 0 1 {name=l83 lab=ISNS1}
C {lab_pin.sym} 1920 -50 0 1 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 250 0 0 {name=Mc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l85 lab=V1}
C {lab_pin.sym} 1680 250 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1720 280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1720 250 0 1 {name=l88 lab=VSS}
