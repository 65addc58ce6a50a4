icereg quiescent current and leakage with enable low
.param vdd=1.8 iload=0 cdom=1n
.options num_threads=1 method=gear reltol=1e-4

.include spice/icereg.spice

* supply, reference and enable
* EN rises at 1 us and falls at 60 us, after the start-up help has ended.
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 pwl(0 0 1u 0 1.01u {vdd} 60u {vdd} 60.01u 0)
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
save vout vin vsupply#branch vref#branch
tran 10n 82u 0 10n

* enabled, 55 to 60 us
meas tran m_vout avg v(vout) from=55u to=60u
meas tran m_iin avg i(vsupply) from=55u to=60u
meas tran m_ripple pp v(vout) from=55u to=60u

* disabled, 20 us after EN falls
meas tran m_iin_off avg i(vsupply) from=80u to=82u
meas tran m_iref_off avg i(vref) from=80u to=82u
meas tran m_vout_off avg v(vout) from=80u to=82u

let vout_v = m_vout
print vout_v
if abs(m_vout - 1.2) < 0.1
  let iq_ua = -1e6*m_iin
  let vout_pp_mv = 1e3*m_ripple
  print iq_ua vout_pp_mv
else
  echo "iq: the output is off its working state, so iq_ua is not printed"
end

* Leakage is printed as a magnitude, with all its digits.
let ioff_ua = 1e6*abs(m_iin_off)
let iref_off_na = 1e9*abs(m_iref_off)
let vout_off_v = m_vout_off
print ioff_ua iref_off_na vout_off_v
.endc

.end
