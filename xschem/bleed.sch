v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass floor bleed and start-up help} 0 -420 0 0 0.4 0.4 {}
T {10 bias units on VOUT: with the divider's 40 uA the pass
device never carries less than 50 uA} 0 -360 0 0 0.2 0.2 {}
T {HELP is held at VIN until RDY, then Mt (1/36 um) ramps it down: at tt
it is below 0.7 V about 31 us after RDY. While it is high, Mb bleeds
up to 1 mA from VOUT and Mh1, Mh2 add about 12 and 9 uA to the stage-1
tail and the adaptive sink, so both stages are fast while the soft-start
ramp and its slow end run, and the overshoot clamp is held off; in
steady state HELP sits at VSS and the help costs nothing. At 1/12 um
(below 0.7 V after 10 us) the light-load loop met the ramp's end alone
and settled in 22 to 23 us at ss_hot, 0.1 mA, 1 nF.
Mh2 is 2 um: its share of the sink is carried by Mo, so V1 sits higher
while the help runs and slews back as it ends, and at 4 um that held
the output about 12 mV low until 25 us after EN at tt, 125 C, 1.8 V and
0.1 mA. Mk (1/16 um, about 60 nA at tt) holds hd at VIN once the help has
ended: without it hd is set by picoamperes of leakage alone, and the
operating points of the DC benches took ten times as long or failed} 400 -360 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=VBN}
C {ipin.sym} -200 70 0 0 {name=p10 lab=VBP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=ENI}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=RDY}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VOUT}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=ISNS1}
C {iopin.sym} -200 10 0 0 {name=p8 lab=ISNS2}
C {opin.sym} -200 40 0 0 {name=p9 lab=HELP}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=Mf l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=Mp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 380 -150 0 0 {name=l6 lab=RDY}
C {lab_pin.sym} 420 -120 0 1 {name=l7 lab=HELP}
C {lab_pin.sym} 420 -150 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=Mt l=36u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=HELP}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=Cg model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 0 1 {name=l13 lab=HELP}
C {lab_pin.sym} 550 30 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -50 0 0 {name=Mb l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l15 lab=VOUT}
C {lab_pin.sym} 680 -50 0 0 {name=l16 lab=HELP}
C {lab_pin.sym} 720 -20 0 1 {name=l17 lab=s}
C {lab_pin.sym} 720 -50 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=Ms l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=s}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=ENI}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=Mhd l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 880 -250 0 0 {name=l24 lab=hd}
C {lab_pin.sym} 920 -220 0 1 {name=l25 lab=hd}
C {lab_pin.sym} 920 -250 0 1 {name=l26 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -50 0 0 {name=Mh l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l27 lab=hd}
C {lab_pin.sym} 880 -50 0 0 {name=l28 lab=HELP}
C {lab_pin.sym} 920 -20 0 1 {name=l29 lab=hs}
C {lab_pin.sym} 920 -50 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Mhs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=hs}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=ENI}
C {lab_pin.sym} 920 130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=Mh1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 1080 -250 0 0 {name=l36 lab=hd}
C {lab_pin.sym} 1120 -220 0 1 {name=l37 lab=ISNS1}
C {lab_pin.sym} 1120 -250 0 1 {name=l38 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=Mh2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 1280 -250 0 0 {name=l40 lab=hd}
C {lab_pin.sym} 1320 -220 0 1 {name=l41 lab=ISNS2}
C {lab_pin.sym} 1320 -250 0 1 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -250 0 0 {name=Mk l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1480 -250 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1520 -220 0 1 {name=l47 lab=hd}
C {lab_pin.sym} 1520 -250 0 1 {name=l48 lab=VIN}
T {wire loads} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l43 lab=hd}
C {lab_pin.sym} 0 380 0 1 {name=l44 lab=VSS}
