v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device, the loop's third stage} 0 -300 0 0 0.4 0.4 {}
T {1000 um in 50 fingers: 5 mA at about 90 mV across it at ss_hot
with PG at VSS, so dropout stays near 100 mV; it sits at the
triode edge at 1.5 V and 5 mA, which the loop tolerates} 60 -220 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=PG}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
