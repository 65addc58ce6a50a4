v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device, the loop's third stage, with its three replicas} 0 -300 0 0 0.4 0.4 {}
T {2000 um in 100 fingers: at 1.5 V and 5 mA it sits close to the
saturation edge, so the PG move for a 0.2 to 5 mA step and the
dropout (about 60 mV at ss_hot) stay small; C_PG is 1.4 to 2.7 pF} 60 -240 0 0 0.2 0.2 {}
T {replicas drawn among the pass fingers, same gate, source and length:
Mr1 1:200 into stage 1's tail, Mr2 1:333 into the adaptive sink,
Mr3 1:1000 into the current limit}
T {Mr2's gate follows PG through Rf and Cf, about 4 us, so that the adaptive
sink follows the load but not a load step. Fed straight from PG, the sink
grew with the pass current within the step and pulled PG further down,
and the pass current ran past the load (1 us steps at 1.8 V)} 460 220 0 0 0.2 0.2 {}
T {PG clamp reference: two whole fingers of the pass device, diode-connected,
so PGMAX is the gate voltage at which the pass device carries 50 times
the clamp's reference current. Whole fingers at the pass device's own width
match it better than the narrow replicas, and 1:50 keeps the reference at
0.25 bias unit, well above leakage at 125 C} 260 180 0 0 0.2 0.2 {} 260 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=VSS}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=PG}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=ISNS1}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=ISNS2}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=ILIM}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=PGMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=Mr1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=ISNS1}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=Mr2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=PGF}
C {lab_pin.sym} 520 130 0 1 {name=l11 lab=ISNS2}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=Mr3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=ILIM}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=Mrc l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 880 100 0 0 {name=l18 lab=PGMAX}
C {lab_pin.sym} 920 130 0 1 {name=l19 lab=PGMAX}
C {lab_pin.sym} 920 100 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=Rf w=0.5e-6 l=660e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 500 -70 0 1 {name=l22 lab=PGF}
C {sg13g2_pr/cap_cmim.sym} 650 -100 0 0 {name=Cf model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -130 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 650 -70 0 1 {name=l24 lab=PGF}
