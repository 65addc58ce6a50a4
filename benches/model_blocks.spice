icereg block runs for the model at one load
* measure/model.tcl fills in the include paths and runs this once for each load.
.param vdd=1.65 iload=5m cdom=1n
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/icereg.spice

* closed-loop regulator, which sets the operating point of every block below
Vsupply supply 0 {vdd} ac 0
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k
xreg vin vout 0 vref en icereg
Iload vout 0 {iload}
Cdom vout 0 {cdom}

* Open copy: VREFF, FB, V1, PG and VOUT are held at the closed loop's levels by sources that
* follow it, so each source's current is the block's short-circuit current at that node. Each
* holding source has its positive end at the follower, so its current is the current that the
* block draws, and a source value of +x moves the node by -x.
Bhin hin 0 v=v(vin)
Vin hin bin 0 ac 0
Bhref href 0 v=v(vref)
Vvref href bref 0 ac 0
Bhen hen 0 v=v(en)
Vvenb hen ben 0
xblk bin bout 0 bref ben bdiv bfb icereg_open
Rtap bdiv 0 1e12
Bhout hout 0 v=v(vout)
Vout hout bout 0 ac 0
Bhfb hfb 0 v=v(xreg.fb)
Vfb hfb sfb 0 ac 0
* FB stepped 40 mV down and back, then 40 mV up, for the window paths' charge times
Vfbstep sfb bfb pwl(0 0 200n 0 201n 40m 1.2u 40m 1.201u 0 2.2u 0 2.201u -40m 3.2u -40m)
Bhv1 hv1 0 v=v(xreg.xcore.xamp.v1)
Vv1 hv1 xblk.xcore.xamp.v1 0 ac 0
Bhpg hpg 0 v=v(xreg.xcore.pg)
Vpg hpg xblk.xcore.pg 0 ac 0
Bhvreff hvreff 0 v=v(xreg.xcore.vreff)
Vvreff hvreff xblk.xcore.vreff 0 ac 0

* pass device alone, replica drains held
xpass bin 0 ppg pout pisns1 pisns2 pilim ppgmax pass
Bhppg hppg 0 v=v(xreg.xcore.pg)
Vppg hppg ppg 0 ac 0
Bhpout hpout 0 v=v(vout)
Vpout hpout pout 0 ac 0
Bhpisns1 pisns1 0 v=v(xreg.xcore.isns1)
Bhpisns2 hpisns2 0 v=v(xreg.isns2)
Vpisns2 hpisns2 pisns2 0
Bhpilim pilim 0 v=v(xreg.xcore.ilim)
Bhppgmax ppgmax 0 v=v(xreg.xcore.pgmax)

* divider alone
xdiv dout dfb dtap 0 fbdiv
Vdout dout 0 1.2

.options num_threads=1 method=gear reltol=1e-4
.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0

* operating point
op
let ipass = -i(vpout)
let iload = @iload[dc]
let ireplica = -i(vpisns2)
let isupply = -i(vsupply)
let rdiv = -1.2/i(vdout)
let ratio = v(dfb)/1.2
let vout = v(vout)
let vin = v(vin)
let fb = v(xreg.fb)
let vreff = v(xreg.xcore.vreff)
let v1 = v(xreg.xcore.xamp.v1)
let pg = v(xreg.xcore.pg)
echo "op vout $&vout vin $&vin fb $&fb vreff $&vreff"
echo "op v1 $&v1 pg $&pg ipass $&ipass isupply $&isupply"
let pgmax = v(xreg.xcore.pgmax)
echo "op rdiv $&rdiv ratio $&ratio iload $&iload ireplica $&ireplica pgmax $&pgmax"
let start = pg - pgmax + 15m
let stop = pg - pgmax - 15m
set clampstart = "$&start"
set clampstop = "$&stop"

* short-circuit currents, each node driven in turn, at 10 kHz
foreach drive vin vvref vfb vv1 vpg vout vvreff
  alter $drive acmag = 1
  ac lin 1 10k 10k
  foreach node vout vfb vv1 vpg vvreff
    let yre = real(-i($node))
    let yim = imag(-i($node))
    echo "y $drive $node $&yre $&yim"
  end
  destroy
  alter $drive acmag = 0
end

* pass device alone
foreach drive vppg vpout
  alter $drive acmag = 1
  ac lin 1 10k 10k
  foreach node vppg vpout vpisns2
    let yre = real(-i($node))
    let yim = imag(-i($node))
    echo "pass $drive $node $&yre $&yim"
  end
  destroy
  alter $drive acmag = 0
end

* stage 1 at full steering, stage 2 with its input device cut off
dc vfb -0.3 0.3 0.6
let up = i(vv1)[0]
let down = i(vv1)[1]
echo "limit1 $&up $&down"
destroy
dc vv1 0.3 0.3 0.1
let sink = i(vpg)
echo "limit2 $&sink"
destroy

* window paths: FB swept against VREFF, PG's current with V1 held
dc vfb -0.3 0.3 2m
let error = v(bfb) - v(xblk.xcore.vreff)
let current = i(vpg)
let index = 0
while index < length(current)
  let x = error[index]
  let y = current[index]
  echo "window $&x $&y"
  let index = index + 1
end
destroy

* PG clamp: PG swept through PGMAX
dc vpg $clampstart $clampstop -0.2m
let level = v(xblk.xcore.pg)
let current = i(vpg)
let index = 0
while index < length(current)
  let x = level[index]
  let y = current[index]
  echo "clamp $&x $&y"
  let index = index + 1
end
destroy

* window paths' charge times: PG's current after each step of FB
tran 1n 3.2u 0 1n
linearize v(bfb) v(xblk.xcore.vreff) i(vpg)
let error = v(bfb) - v(xblk.xcore.vreff)
let current = i(vpg)
let index = 0
while index < length(current)
  let x = time[index]
  if (x > 150n & x < 1.2u) | (x > 2.15u & x < 3.2u)
    let y = error[index]
    let z = current[index]
    echo "step $&x $&y $&z"
  end
  let index = index + 2
end
destroy

* transistors' rejection at 10 kHz, referred to the VIN pin
alter vsupply acmag = 1
ac lin 1 10k 10k
let rejection = -db(v(vout)/v(vin))
echo "rejection $&rejection"
.endc
.end
