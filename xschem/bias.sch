v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier on rhigh, start-up, enable and ready} 0 -720 0 0 0.4 0.4 {}
T {EN to VIN level; the first inverter's threshold
sits near 0.6 V, between the EN low and high levels} -400 -620 0 0 0.2 0.2 {}
T {Mn1 and Mn2 are wide so that they work in weak inversion:
I = n UT ln(4) / R1, so gm in the stages follows 1/R1.
R1 15 um of rhigh (about 45 kohm) for 1 uA at tt} 0 -620 0 0 0.2 0.2 {}
T {Mp3 and Mn3 are the bias units that every stage copies:
VBP unit hv PMOS 2u/2u, VBN unit hv NMOS 1u/2u, 1 uA each} 600 -620 0 0 0.2 0.2 {}
T {start-up: X stays high until VBN carries current, and Msk
then pulls VBP down; the 20 um pull-up costs about 0.3 uA} 0 200 0 0 0.2 0.2 {}
T {EN low: VBP to VIN, VBN and nc to VSS, X held low} 600 200 0 0 0.2 0.2 {}
T {RDY = not X and not ENB} 1100 200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -700 0 0 {name=p4 lab=VBP}
C {opin.sym} -300 -670 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -640 0 0 {name=p6 lab=ENI}
C {opin.sym} -300 -610 0 0 {name=p7 lab=ENB}
C {opin.sym} -300 -580 0 0 {name=p8 lab=RDY}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=Me1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -280 -370 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} -280 -400 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=Me1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -320 -250 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -280 -220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -400 0 0 {name=Me2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -430 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} -170 -400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} -130 -370 0 1 {name=l11 lab=ENI}
C {lab_pin.sym} -130 -400 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -250 0 0 {name=Me2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -280 0 1 {name=l13 lab=ENI}
C {lab_pin.sym} -170 -250 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} -130 -220 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -130 -250 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -450 0 0 {name=Mp1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 80 -450 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 120 -420 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 120 -450 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=Mp2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 280 -450 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 320 -420 0 1 {name=l23 lab=nc}
C {lab_pin.sym} 320 -450 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -250 0 0 {name=Mn2 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 80 -250 0 0 {name=l26 lab=nc}
C {lab_pin.sym} 120 -220 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 120 -250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=Mn1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 280 -250 0 0 {name=l30 lab=nc}
C {lab_pin.sym} 320 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rhigh.sym} 120 -100 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -130 0 1 {name=l33 lab=ns}
C {lab_pin.sym} 120 -70 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -450 0 0 {name=Mp3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 680 -450 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 720 -420 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 720 -450 0 1 {name=l38 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -250 0 0 {name=Mn3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 680 -250 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 720 -220 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 -250 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=Msu l=20u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 80 400 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 120 430 0 1 {name=l45 lab=X}
C {lab_pin.sym} 120 400 0 1 {name=l46 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=Msd l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l47 lab=X}
C {lab_pin.sym} 80 550 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 120 580 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 120 550 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=Msk l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l51 lab=VBP}
C {lab_pin.sym} 280 550 0 0 {name=l52 lab=X}
C {lab_pin.sym} 320 580 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=Mdp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} 680 400 0 0 {name=l56 lab=ENI}
C {lab_pin.sym} 720 430 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 720 400 0 1 {name=l58 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 550 0 0 {name=Mdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 680 550 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} 720 580 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 720 550 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 550 0 0 {name=Mdc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 520 0 1 {name=l63 lab=nc}
C {lab_pin.sym} 830 550 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 870 580 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 870 550 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 550 0 0 {name=Mdx l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l67 lab=X}
C {lab_pin.sym} 980 550 0 0 {name=l68 lab=ENB}
C {lab_pin.sym} 1020 580 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=Mr1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 1180 300 0 0 {name=l72 lab=X}
C {lab_pin.sym} 1220 330 0 1 {name=l73 lab=r1}
C {lab_pin.sym} 1220 300 0 1 {name=l74 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 420 0 0 {name=Mr2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l75 lab=r1}
C {lab_pin.sym} 1180 420 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 1220 450 0 1 {name=l77 lab=RDY}
C {lab_pin.sym} 1220 420 0 1 {name=l78 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=Mr3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l79 lab=RDY}
C {lab_pin.sym} 1180 550 0 0 {name=l80 lab=X}
C {lab_pin.sym} 1220 580 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 550 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 550 0 0 {name=Mr4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 520 0 1 {name=l83 lab=RDY}
C {lab_pin.sym} 1330 550 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 1370 580 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1370 550 0 1 {name=l86 lab=VSS}
T {wire loads: VBP and VBN run to both stages} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l87 lab=VBP}
C {lab_pin.sym} 0 830 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l89 lab=VBN}
C {lab_pin.sym} 100 830 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l91 lab=nc}
C {lab_pin.sym} 200 830 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l93 lab=ENI}
C {lab_pin.sym} 300 830 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l95 lab=RDY}
C {lab_pin.sym} 400 830 0 1 {name=l96 lab=VSS}
