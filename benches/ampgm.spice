* erramp block bench: stage-1 transconductance at the light-load bias point

.param vdd=1.65
vsup VIN 0 {vdd}

* bias as the bias block makes it: 1 uA into diode-connected copies of its mirror devices
ibp VBP 0 1u
xbp VBP VBP VIN VIN sg13_hv_pmos w=2u l=2u ng=1 m=1
ibn VIN VBN 1u
xbn VBN VBN 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* replica currents at 50 uA of pass current
isns1 VIN ISNS1 0.15u
isns2 VIN ISNS2 0.15u

* enabled, inputs balanced, outputs held at their closed-loop levels
venb ENB 0 0
vrdy RDY 0 {vdd}
vref VREFF 0 0.6
vfb FB 0 0.6 ac 1
vout VOUT 0 1.2
vpg PG 0 {vdd-0.6}
veni ENI 0 {vdd}
vpgmax PGMAX 0 {vdd-0.5}
xamp VIN 0 VBP VBN ENB RDY VREFF FB PG VOUT ISNS1 ISNS2 ENI PGMAX erramp

* V1 lies inside the block and is reached by its hierarchical name, which its label keeps after extraction
vv1 xamp.V1 0 0.6

.options num_threads=1 method=gear reltol=1e-4
.control
op
let isupply_ua = -1e6*i(vsup)
print isupply_ua
ac lin 1 1k 1k
let gm1_us = 1e6*real(vv1#branch)
echo "gm1_us = $&gm1_us"
.endc
.end
