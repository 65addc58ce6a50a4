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
T {V1 lower clamp: Mcl holds V1 where a copy of Mi
carries 0.12 uA, so Mi never cuts off and the loop
does not wind up on a dip or in start-up. Its current
comes from VIN through Mcs, which ENB opens after EN
falls, as gcl discharges slowly and would leak VIN into
V1. The clamp once drew from RDY: an output pulled low
made it sink stage 1's tail, RDY sagged and the soft
start began again (overload, ss_cold)} 1500 60 0 0 0.2 0.2 {}
T {error window: FB against VREFF on a pair of its own, 6 bias units, in weak inversion.
A path starts where one side carries 1.4 times the other (Mub, Moa), nUT ln 1.4 from the
pair's balance. The pair balances where stage 1 does, to within their offsets, so the
window is set against that offset and not against the whole DC error budget.} 2100 -900 0 0 0.2 0.2 {}
T {down path: U carries I_a - 1.4 I_b, mirrored 60 times onto PG} 2100 -620 0 0 0.2 0.2 {}
T {up path: O carries I_b - 1.4 I_a, mirrored 60 times into PG} 2100 -320 0 0 0.2 0.2 {}
T {PG clamp: when PG passes PGMAX, the gate of the diode-connected 1:50 replica in
the pass cell carrying 0.25 bias unit, Mxk and Mxo switch off Mo and the up path.
The pass device then keeps about half its 50 uA floor, clear of the no-load point
(52 uA) with the comparator's offset, and PG chatters a few mV about PGMAX.} 2100 60 0 0 0.2 0.2 {}
T {kept off with EN low} 3000 260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=RDY}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=ENI}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=ENB}
C {ipin.sym} -400 -270 0 0 {name=p8 lab=V1}
C {opin.sym} -400 -240 0 0 {name=p9 lab=PG}
C {iopin.sym} -400 -210 0 0 {name=p10 lab=VOUT}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=ISNS2}
C {ipin.sym} -400 -150 0 0 {name=p12 lab=FB}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=VREFF}
C {ipin.sym} -400 -90 0 0 {name=p14 lab=PGMAX}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=Mcb l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1480 250 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1520 280 0 1 {name=l43 lab=gcl}
C {lab_pin.sym} 1520 250 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=Mc1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l45 lab=gcl}
C {lab_pin.sym} 1480 400 0 0 {name=l46 lab=gcl}
C {lab_pin.sym} 1520 430 0 1 {name=l47 lab=mcl}
C {lab_pin.sym} 1520 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 550 0 0 {name=Mc2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l49 lab=mcl}
C {lab_pin.sym} 1480 550 0 0 {name=l50 lab=mcl}
C {lab_pin.sym} 1520 580 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 550 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=Mcl l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l53 lab=cl}
C {lab_pin.sym} 1680 400 0 0 {name=l54 lab=gcl}
C {lab_pin.sym} 1720 430 0 1 {name=l55 lab=V1}
C {lab_pin.sym} 1720 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 250 0 0 {name=Mcs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1680 250 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1720 280 0 1 {name=l59 lab=cl}
C {lab_pin.sym} 1720 250 0 1 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -800 0 0 {name=Mwt l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 2080 -800 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 2120 -770 0 1 {name=l63 lab=wt}
C {lab_pin.sym} 2120 -800 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=Mwa l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l65 lab=wt}
C {lab_pin.sym} 2080 -700 0 0 {name=l66 lab=FB}
C {lab_pin.sym} 2120 -670 0 1 {name=l67 lab=wa}
C {lab_pin.sym} 2120 -700 0 1 {name=l68 lab=wt}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -700 0 0 {name=Mwb l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l69 lab=wt}
C {lab_pin.sym} 2280 -700 0 0 {name=l70 lab=VREFF}
C {lab_pin.sym} 2320 -670 0 1 {name=l71 lab=wb}
C {lab_pin.sym} 2320 -700 0 1 {name=l72 lab=wt}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -700 0 0 {name=Mwda l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -730 0 1 {name=l73 lab=wa}
C {lab_pin.sym} 2480 -700 0 0 {name=l74 lab=wa}
C {lab_pin.sym} 2520 -670 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2520 -700 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -700 0 0 {name=Mwdb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 1 {name=l77 lab=wb}
C {lab_pin.sym} 2680 -700 0 0 {name=l78 lab=wb}
C {lab_pin.sym} 2720 -670 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2720 -700 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -700 0 0 {name=Mwna l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -730 0 1 {name=l81 lab=wp}
C {lab_pin.sym} 2880 -700 0 0 {name=l82 lab=wa}
C {lab_pin.sym} 2920 -670 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2920 -700 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -800 0 0 {name=Mwp l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 3080 -800 0 0 {name=l86 lab=wp}
C {lab_pin.sym} 3120 -770 0 1 {name=l87 lab=wp}
C {lab_pin.sym} 3120 -800 0 1 {name=l88 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=Mua l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 2080 -500 0 0 {name=l90 lab=wp}
C {lab_pin.sym} 2120 -470 0 1 {name=l91 lab=u}
C {lab_pin.sym} 2120 -500 0 1 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -500 0 0 {name=Mub l=2u w=5.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l93 lab=u}
C {lab_pin.sym} 2280 -500 0 0 {name=l94 lab=wb}
C {lab_pin.sym} 2320 -470 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2320 -500 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -500 0 0 {name=Mud l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l97 lab=u}
C {lab_pin.sym} 2480 -500 0 0 {name=l98 lab=u}
C {lab_pin.sym} 2520 -470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2520 -500 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -500 0 0 {name=Mdn l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l101 lab=PG}
C {lab_pin.sym} 2680 -500 0 0 {name=l102 lab=u}
C {lab_pin.sym} 2720 -470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2720 -500 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=Mob l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l105 lab=o}
C {lab_pin.sym} 2080 -200 0 0 {name=l106 lab=wb}
C {lab_pin.sym} 2120 -170 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 -200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=Moa l=2u w=11.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 2280 -200 0 0 {name=l110 lab=wp}
C {lab_pin.sym} 2320 -170 0 1 {name=l111 lab=o}
C {lab_pin.sym} 2320 -200 0 1 {name=l112 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -200 0 0 {name=Mod l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 2480 -200 0 0 {name=l114 lab=o}
C {lab_pin.sym} 2520 -170 0 1 {name=l115 lab=o}
C {lab_pin.sym} 2520 -200 0 1 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -200 0 0 {name=Mup l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l117 lab=VIN}
C {lab_pin.sym} 2680 -200 0 0 {name=l118 lab=o}
C {lab_pin.sym} 2720 -170 0 1 {name=l119 lab=PG}
C {lab_pin.sym} 2720 -200 0 1 {name=l120 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=Mxr l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l121 lab=PGMAX}
C {lab_pin.sym} 2080 250 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 2120 280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=Mxt l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l125 lab=xt}
C {lab_pin.sym} 2280 400 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 2320 430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2320 400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=Mxa l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l129 lab=x}
C {lab_pin.sym} 2480 300 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 2520 330 0 1 {name=l131 lab=xt}
C {lab_pin.sym} 2520 300 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=Mxb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l133 lab=xb}
C {lab_pin.sym} 2680 300 0 0 {name=l134 lab=PGMAX}
C {lab_pin.sym} 2720 330 0 1 {name=l135 lab=xt}
C {lab_pin.sym} 2720 300 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 150 0 0 {name=Mxd l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 120 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 2680 150 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 2720 180 0 1 {name=l139 lab=xb}
C {lab_pin.sym} 2720 150 0 1 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 150 0 0 {name=Mxm l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l141 lab=VIN}
C {lab_pin.sym} 2480 150 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 2520 180 0 1 {name=l143 lab=x}
C {lab_pin.sym} 2520 150 0 1 {name=l144 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 150 0 0 {name=Mxe l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} 2980 150 0 0 {name=l146 lab=ENI}
C {lab_pin.sym} 3020 180 0 1 {name=l147 lab=x}
C {lab_pin.sym} 3020 150 0 1 {name=l148 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 150 0 0 {name=Mxk l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l149 lab=VIN}
C {lab_pin.sym} 3180 150 0 0 {name=l150 lab=x}
C {lab_pin.sym} 3220 180 0 1 {name=l151 lab=p2}
C {lab_pin.sym} 3220 150 0 1 {name=l152 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 150 0 0 {name=Mxo l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 120 0 1 {name=l153 lab=VIN}
C {lab_pin.sym} 3380 150 0 0 {name=l154 lab=x}
C {lab_pin.sym} 3420 180 0 1 {name=l155 lab=o}
C {lab_pin.sym} 3420 150 0 1 {name=l156 lab=VIN}
