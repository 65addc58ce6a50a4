v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm2 and gmf2: NMOS input mirrored into PG, its copy on VOUT, and a sink that follows the load} 0 -620 0 0 0.4 0.4 {}
T {input and its copy at the same gate. The copy drains to VOUT (1.2 V) and Mi to p2
(about 0.6 V), and Mo sees less drain voltage than Mp, so at equal widths gmf2 ran
3 to 10 percent above gm2 (ffratio, schematic, all corners). Mf is 6 percent narrower
to centre the ratio on 1.} 40 60 0 0 0.2 0.2 {}
T {PMOS mirror 1:1 into PG} 320 -450 0 0 0.2 0.2 {}
T {fixed floor 0.25 bias unit} 500 60 0 0 0.2 0.2 {}
T {holds PG at VIN until RDY, so the pass device
stays off until both stages have their bias} 720 -470 0 0 0.2 0.2 {}
T {adaptive sink: the pass replica's I_pass/333 mirrored
1:1 into PG; Mdl and Mal (45 bias units) limit it, so
the pull-up with V1 high always wins, even with the
pass device fully on} 900 60 0 0 0.2 0.2 {}
T {slew-rate enhancement: a fast fall of VOUT couples
into d1 and turns Msr1 on into the adaptive sink;
a fast rise couples into d2 and Msr2 pulls p2, so
Mo lifts PG; both diodes idle at 0.1 uA} 1500 -560 0 0 0.2 0.2 {}
T {V1 lower clamp: Mcl holds V1 where a copy of Mi
carries 0.12 uA, so Mi never cuts off and the loop
does not wind up on a dip or in start-up. Its current
comes from VIN through Mcs, which ENB opens after EN
falls, as gcl discharges slowly and would leak VIN into
V1. The clamp once drew from RDY: an output pulled low
made it sink stage 1's tail, RDY sagged and the soft
start began again (overload, ss_cold)} 1500 60 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=RDY}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=V1}
C {opin.sym} -400 -300 0 0 {name=p7 lab=PG}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VOUT}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ISNS2}
C {ipin.sym} -400 -210 0 0 {name=p10 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mi l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=p2}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=V1}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mf l=1u w=9.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Ms l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=Mu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=RDY}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=Md l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l25 lab=ISNS2}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=ISNS2}
C {lab_pin.sym} 920 -120 0 1 {name=l27 lab=d}
C {lab_pin.sym} 920 -150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mdl l=2u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=d}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=Ma l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 1080 -150 0 0 {name=l34 lab=ISNS2}
C {lab_pin.sym} 1120 -120 0 1 {name=l35 lab=a}
C {lab_pin.sym} 1120 -150 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=Mal l=2u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1080 0 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1120 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=Cc1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l41 lab=VOUT}
C {lab_pin.sym} 1500 -370 0 1 {name=l42 lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=Mdd1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1680 -400 0 0 {name=l44 lab=d1}
C {lab_pin.sym} 1720 -370 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 1720 -400 0 1 {name=l46 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -250 0 0 {name=Mbd1 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 1680 -250 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1720 -220 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1720 -250 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=Msr1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 1880 -400 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 1920 -370 0 1 {name=l53 lab=ISNS2}
C {lab_pin.sym} 1920 -400 0 1 {name=l54 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=Mdr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 2080 -400 0 0 {name=l86 lab=RDY}
C {lab_pin.sym} 2120 -370 0 1 {name=l87 lab=d1}
C {lab_pin.sym} 2120 -400 0 1 {name=l88 lab=VIN}
T {holds d1 at VIN until RDY: the fall of VOUT after EN goes
low would otherwise leave Msr1 on for milliseconds} 2100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=Cc2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l55 lab=VOUT}
C {lab_pin.sym} 1500 -70 0 1 {name=l56 lab=d2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -50 0 0 {name=Mdd2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 1680 -50 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 1720 -20 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1720 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -170 0 0 {name=Mbd2 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1680 -170 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1720 -140 0 1 {name=l63 lab=d2}
C {lab_pin.sym} 1720 -170 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -50 0 0 {name=Msr2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 1 {name=l65 lab=p2}
C {lab_pin.sym} 1880 -50 0 0 {name=l66 lab=d2}
C {lab_pin.sym} 1920 -20 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1920 -50 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=Mcb l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 1480 250 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 1520 280 0 1 {name=l71 lab=gcl}
C {lab_pin.sym} 1520 250 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=Mc1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l73 lab=gcl}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=gcl}
C {lab_pin.sym} 1520 430 0 1 {name=l75 lab=mcl}
C {lab_pin.sym} 1520 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 550 0 0 {name=Mc2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l77 lab=mcl}
C {lab_pin.sym} 1480 550 0 0 {name=l78 lab=mcl}
C {lab_pin.sym} 1520 580 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 550 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=Mcl l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l81 lab=cl}
C {lab_pin.sym} 1680 400 0 0 {name=l82 lab=gcl}
C {lab_pin.sym} 1720 430 0 1 {name=l83 lab=V1}
C {lab_pin.sym} 1720 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 250 0 0 {name=Mcs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 1680 250 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 1720 280 0 1 {name=l92 lab=cl}
C {lab_pin.sym} 1720 250 0 1 {name=l93 lab=VIN}
