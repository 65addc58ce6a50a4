v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output capacitor} 0 -300 0 0 0.4 0.4 {}
T {sixteen 30 x 30 um cmim units, 21.6 pF, in a 120 x 120 um
array, bottom plates on VSS. The domain brings 0 to 1 nF; Cm1 and
Cm2 are sized against CL = COUT + 1 nF at the no-load floor, and
with no domain COUT alone is the load, so it sets the loop's highest
crossing: the loop bench holds its margin at both ends. It also
holds the output's first few ns at 0 nF, while the overshoot clamp
and stage 2's window paths act} 60 -240 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=VSS}
