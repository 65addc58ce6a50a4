icereg start-up from enable, and again after a 1 us enable-low glitch
.param vdd=1.65 iload=5m cdom=1n
.param enstart=0 englitch=1
.options num_threads=1 method=gear reltol=1e-4

.include spice/icereg.spice

* supply, reference and enable
* Enable run: EN low at the operating point, high from 1 us.
* Glitch run: EN high at the operating point, low from 10 to 11 us.
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 pwl(0 {vdd*enstart} 1u {vdd*enstart} 1.01u {vdd} 10u {vdd} 10.01u {vdd*englitch} 11u {vdd*englitch} 11.01u {vdd})
Ren ensource en 1k

xdut vin vout 0 vref en icereg

* load
* The sink folds back below about 0.1 V, so that it cannot drive an unpowered output negative.
Bload vout 0 i = {iload}*tanh(v(vout)/50m)
Cdom vout 0 {cdom}

.control
set num_threads=1
* If Newton iterations miss the starting point, ngspice falls back to a short transient; its
* steps stay within 50 ns, because at 100 ns the overshoot clamp's comparators ran away in
* the first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 10u 0
set wr_singlescale
set wr_vecnames
save vout xdut.xcore.vreff

tran 10n 40u 0 10n
let output = v(vout)
wrdata startup_enable.dat output
let ahead = v(vout) - 2*v(xdut.xcore.vreff)
meas tran m_ahead max ahead from=1u to=40u

* VOUT running ahead of twice VREFF during the ramp; lagging behind it counts as zero.
* Only the enable run counts, because after the glitch VOUT starts above the restarted ramp.
let ramp_mv = 1e3*m_ahead
if ramp_mv < 0
  let ramp_mv = 0
end
print ramp_mv

alterparam enstart=1
alterparam englitch=0
reset
tran 10n 40u 0 10n
let output = v(vout)
wrdata startup_glitch.dat output
.endc

.end
