v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output current limit} 0 -420 0 0 0.4 0.4 {}
T {reference 20 bias units against the 1:1000 replica.
With the output pulled to 0.6 V through 10 ohm (overload bench) it holds
the supply current at 11.6 mA at ss_cold, 22.9 mA at tt and 29.7 mA at
ss_hot, and keeps PG near its working range, so the output recovers
without running to VIN. It starts to act below that: with the load
raised at 1 mA/us the output is 10% low at 8.2 mA at ss_cold, 17.5 mA
at tt and 23 mA at ss_hot (scratch runs)} 0 -360 0 0 0.2 0.2 {}
T {ILIM rises once the replica passes the reference;
Mn pulls limb down and Mpu lifts PG. Mpu must win against
stage 2's down path (up to 60 times its 6 bias unit pair),
which drives PG low through a whole overload, so it is
20 um wide: at 4 um the limit rose to 43 mA at tt.
Mpl, four bias units, lifts limb again within tens of ns
once the replica falls back: at one unit Mpu stayed on
long after, PG overshot, the pass device turned off, and
the limit and the down path oscillated at 8 MHz with VOUT
near 0.7 V (ss_cold, 1.8 V, 5 mA, 1 nF)} 400 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=PG}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=ILIM}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=Mref l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=ILIM}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=Mn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=limb}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=ILIM}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=Mpl l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=limb}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=Mpu l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=limb}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=VIN}
T {wire loads} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l17 lab=limb}
C {lab_pin.sym} 0 380 0 1 {name=l18 lab=VSS}
