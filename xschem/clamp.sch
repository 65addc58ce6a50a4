v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {overshoot clamp: NMOS shunt on VOUT, linear OTA and push comparator on TAP against VREFF} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=ENI}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=ENB}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=VREFF}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=TAP}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=VOUT}
C {ipin.sym} -400 -530 0 0 {name=p10 lab=HELP}
T {ENI is not used} -400 -500 0 0 0.2 0.2 {}
T {input: TAP sets the level, Cff passes fast VOUT edges
at nearly full size, Rin Cff about 100 ns} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -700 0 0 {name=Rin w=0.5e-6 l=62e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=TAP}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=TG}
C {sg13g2_pr/cap_cmim.sym} 150 -700 0 0 {name=Cff model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -730 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 150 -670 0 1 {name=l4 lab=TG}
T {linear OTA, half a bias unit: sets the clamp level
(VOUT = 1.27 V) and holds G while the clamp conducts} 400 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -700 0 0 {name=Mlt l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 480 -700 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 520 -670 0 1 {name=l7 lab=SL}
C {lab_pin.sym} 520 -700 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -550 0 0 {name=Mla l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l9 lab=SL}
C {lab_pin.sym} 380 -550 0 0 {name=l10 lab=TG}
C {lab_pin.sym} 420 -520 0 1 {name=l11 lab=la}
C {lab_pin.sym} 420 -550 0 1 {name=l12 lab=SL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -550 0 0 {name=Mlb l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l13 lab=SL}
C {lab_pin.sym} 580 -550 0 0 {name=l14 lab=VREFF}
C {lab_pin.sym} 620 -520 0 1 {name=l15 lab=G}
C {lab_pin.sym} 620 -550 0 1 {name=l16 lab=SL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=Mld l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=la}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=la}
C {lab_pin.sym} 420 -370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=Mlc l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=G}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=la}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=VSS}
T {pair W/L 40: weak inversion at a few 100 nA} 400 -470 0 0 0.2 0.2 {}
T {comparator, two bias units: X rises once the TAP side
carries 25 % less than the VREFF side (about 8 mV),
so it stays low while the OTA alone regulates} 900 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -700 0 0 {name=Mct l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 980 -700 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1020 -670 0 1 {name=l27 lab=SC}
C {lab_pin.sym} 1020 -700 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -550 0 0 {name=Mca l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -580 0 1 {name=l29 lab=SC}
C {lab_pin.sym} 880 -550 0 0 {name=l30 lab=TG}
C {lab_pin.sym} 920 -520 0 1 {name=l31 lab=ca}
C {lab_pin.sym} 920 -550 0 1 {name=l32 lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -550 0 0 {name=Mcb l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -580 0 1 {name=l33 lab=SC}
C {lab_pin.sym} 1080 -550 0 0 {name=l34 lab=VREFF}
C {lab_pin.sym} 1120 -520 0 1 {name=l35 lab=X}
C {lab_pin.sym} 1120 -550 0 1 {name=l36 lab=SC}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=Mcad l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l37 lab=ca}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=ca}
C {lab_pin.sym} 920 -370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 -400 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=Mxa l=2u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l41 lab=X}
C {lab_pin.sym} 1080 -400 0 0 {name=l42 lab=ca}
C {lab_pin.sym} 1120 -370 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 -400 0 1 {name=l44 lab=VSS}
T {small devices on X: its few fF set the trip delay} 900 -330 0 0 0.2 0.2 {}
T {push: Mlim caps Mx at 30 bias units whatever X and VIN
are, so about 100 uA go into G while X is high; Mrep,
switched in by Msw, then takes that current and the
shunt carries about 100 times it, instead of G running
up to VIN: at 50 times (Mrep 10 um against a 500 um shunt)
ss_cold gave only 4.0 mA. G comes down again through
the OTA's sink and Cc as VOUT falls; a release
comparator that pulled G down 8 mV below the threshold
made a relaxation oscillator with the push comparator
whenever the clamp had to hold a steady current. A
stronger push (40 units, Mpu 12 um) cut the highest
output after a 10 ns release by 19 mV but let G run
so far that the dip after it reached 178 to 396 mV} 1400 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=Mx l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l45 lab=pd}
C {lab_pin.sym} 1380 -400 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l47 lab=lim}
C {lab_pin.sym} 1420 -400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=Mpd l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 1380 -700 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1420 -670 0 1 {name=l51 lab=pd}
C {lab_pin.sym} 1420 -700 0 1 {name=l52 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=Mpu l=0.45u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1580 -700 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1620 -670 0 1 {name=l55 lab=G}
C {lab_pin.sym} 1620 -700 0 1 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -550 0 0 {name=Mrep l=0.45u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -580 0 1 {name=l57 lab=G}
C {lab_pin.sym} 1580 -550 0 0 {name=l58 lab=G}
C {lab_pin.sym} 1620 -520 0 1 {name=l59 lab=rs}
C {lab_pin.sym} 1620 -550 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=Msw l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l61 lab=rs}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l64 lab=VSS}
T {shunt: 700/0.45, 0.7 pF of gate: at 500 um it ran out of gate
drive at 5 mA with 1.5 V in at ss_cold;
Cc to VOUT sets the dominant pole at G; the loop crosses
near k gm(Mlb)/Cc (k = 17/36), and VOUT at gm(Ms)/C(VOUT)
is the second pole, lowest at 0.1 mA and 1 nF} 1900 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -550 0 0 {name=Ms l=0.45u w=700u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -580 0 1 {name=l65 lab=VOUT}
C {lab_pin.sym} 1980 -550 0 0 {name=l66 lab=G}
C {lab_pin.sym} 2020 -520 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2020 -550 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 -550 0 0 {name=Cc model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -580 0 1 {name=l69 lab=VOUT}
C {lab_pin.sym} 2200 -520 0 1 {name=l70 lab=G}
T {EN low, and while the start-up help runs (HELP high): G and X
held at VSS. When the bias starts, VBP dips to about 0.1 V and both
pairs, their inputs still near 0 V and below their common-mode range,
lifted X and G to about 0.9 V; the shunt then sank the limit current
for several us and the start-up at 0.1 mA settled only after 22 us
(ss_hot, 1 nF)} 1900 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=Me1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l71 lab=G}
C {lab_pin.sym} 1980 -300 0 0 {name=l72 lab=ENB}
C {lab_pin.sym} 2020 -270 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 -300 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=Me2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l75 lab=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l76 lab=ENB}
C {lab_pin.sym} 2220 -270 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2220 -300 0 1 {name=l78 lab=VSS}
T {wire loads} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l79 lab=G}
C {lab_pin.sym} 0 -70 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -100 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l81 lab=X}
C {lab_pin.sym} 100 -70 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -100 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l83 lab=TG}
C {lab_pin.sym} 200 -70 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l85 lab=pd}
C {lab_pin.sym} 300 -70 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -250 0 0 {name=Mlim l=2u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l87 lab=lim}
C {lab_pin.sym} 1380 -250 0 0 {name=l88 lab=VBN}
C {lab_pin.sym} 1420 -220 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 -250 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=Mhg l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l201 lab=G}
C {lab_pin.sym} 2980 -300 0 0 {name=l202 lab=HELP}
C {lab_pin.sym} 3020 -270 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -150 0 0 {name=Mhx l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l205 lab=X}
C {lab_pin.sym} 2980 -150 0 0 {name=l206 lab=HELP}
C {lab_pin.sym} 3020 -120 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l208 lab=VSS}
