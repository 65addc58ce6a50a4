icereg bias start-up from its zero-current state
.param vdd=1.65
.param enstart=0 ramp=0
.options num_threads=1 method=gear reltol=1e-4

* supply and enable
* EN follows the supply, so it rises with VIN in the ramp case.
Vsupply supply 0 pwl(0 {vdd*(1-ramp)} 1m {vdd})
Rsupply supply vin 0.1
Vshape enshape 0 pwl(0 {enstart} 1u {enstart} 1.01u 1)
Ben ensource 0 v = v(enshape)*v(supply)
Ren ensource en 1k

xbias vin 0 en vbp vbn eni enb rdy bias

* next stages: stage-1 tail and stage-2 sink copies, the sink through a probe
XMtail tail vbp vin vin sg13_hv_pmos w=5u l=2u
Vtail tail 0 0.6
XMsink sink vbn 0 0 sg13_hv_nmos w=9u l=2u
Vsink vin sink 0

* The zero-current state is VBP at VIN and VBN at VSS, held until the run starts.
.ic v(vbp)={vdd*(1-ramp)} v(vbn)=0 v(xbias.nc)=0
* The started state, for the operating point that the runs are measured against: the
* nodeset leads Newton to it whether or not the start-up branch works.
.nodeset v(vbp)={vdd-0.65} v(vbn)=0.75

.control
set num_threads=1
* If Newton iterations miss the starting point, ngspice falls back to a short transient; its
* steps stay within 50 ns, because at 100 ns the overshoot clamp's comparators ran away in
* the first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 10u 0
set wr_singlescale
set wr_vecnames
save vin vsink#branch

* the started sink current; every record is written relative to it
alterparam enstart=1
reset
op
let i_on = i(vsink)
print i_on
* kept as a variable, since the vector belongs to the op plot
set ion = "$&i_on"
alterparam enstart=0
reset

* EN rising from the EN-low operating point
tran 5n 10u
let current = i(vsink)/$ion
wrdata biasup_enable.dat current

* EN high from the zero-current state
alterparam enstart=1
reset
tran 5n 10u
let current = i(vsink)/$ion
wrdata biasup_held.dat current

* VIN ramp from 0 in 1 ms with EN high
alterparam ramp=1
reset
tran 100n 1.02m 0 100n
let current = i(vsink)/$ion
wrdata biasup_ramp.dat current
.endc

.end
