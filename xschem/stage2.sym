v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x2"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 100 -80 100 {}
L 7 -100 120 -80 120 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 80 60 100 60 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VIN dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RDY dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=V1 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=PG dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VOUT dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=ISNS2 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ENI dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=FB dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VREFF dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=PGMAX dir=in}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
