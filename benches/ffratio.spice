* feedforward transconductors against their main paths, stage1 and stage2 block runs

.param vdd=1.65 ipass=50u
vsup VS 0 {vdd}
rs VS VIN 0.1
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VIN 0 EN VBP VBN ENI ENB RDY bias

* stage blocks as the erramp schematic holds them
.include build/xschem/stage1.spice
.include build/xschem/stage2.spice

* the pass replicas' currents at the bias point: I_pass/200 into the tail, I_pass/333 into
* the adaptive sink; ipass = 50 uA is the no-load floor, 5 mA the full load
iisns1 VIN ISNS1 {ipass/200}
iisns2 VIN ISNS2 {ipass/333}

* stage 1, outputs held at their closed-loop levels
vref VREFF 0 0.6
vfb FB 0 0.6 ac 1
x1 VIN 0 VBP ENB VREFF FB V1 VOUT1 ISNS1 stage1
vv1 V1 0 0.75
vo1 VOUT1 0 1.2

* stage 2, input set where the mirror balances the sink, outputs held
vin2 V1B 0 0.75 ac 1
x2 VIN 0 VBP VBN RDY V1B PG VOUT2 ISNS2 ENB ENI FB2 VREFF2 PGMAX stage2
* the error window balanced and PG below the clamp's reference, so neither large-signal path acts
vref2 VREFF2 0 0.6
vfb2 FB2 0 0.6
vpgmax PGMAX 0 {vdd-0.5}
vpg PG 0 {vdd-0.6}
vo2 VOUT2 0 1.2

.options num_threads=1 method=gear reltol=1e-4
.control
* bias current drawn by both blocks, printed to show the operating point is live
op
let isupply_ua = -1e6*i(vsup)
print isupply_ua

* the stage-2 input level that balances the sink
dc vin2 0.4 1.1 1m
meas dc v1bal when i(vpg)=0
if ( v1bal > 0.4 )
  alter vin2 dc = $&v1bal
  ac lin 1 1k 1k
  let gm1 = real(vv1#branch)
  let gmf1 = -real(vo1#branch)
  let gm2 = real(vpg#branch)
  let gmf2 = -real(vo2#branch)
  let ratio1 = gmf1/gm1
  let ratio2 = gmf2/gm2
  let gm1_us = 1e6*gm1
  let gmf1_us = 1e6*gmf1
  let gm2_us = 1e6*gm2
  let gmf2_us = 1e6*gmf2
  print gm1_us gmf1_us gm2_us gmf2_us
  echo "gmf1_ratio = $&ratio1"
  echo "gmf2_ratio = $&ratio2"
end
.endc
.end
