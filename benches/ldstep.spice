icereg load steps with 1 us edges: 0.2 to 5 mA and back, then 0 to 5 mA and back
.param vdd=1.65 iload=5m cdom=1n
.options num_threads=1 method=gear reltol=1e-4

.include spice/icereg.spice

* supply, reference and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k

xdut vin vout 0 vref en icereg

* load: 0.2 to 5 mA at 25 us and back at 46 us, down to 0 at 60 us, 0 to 5 mA at 85 us and
* back at 106 us
* The sink folds back below about 0.1 V, so that it cannot drive an unpowered output negative.
Vstep step 0 pwl(0 0.2m 25u 0.2m 26u 5m 46u 5m 47u 0.2m 60u 0.2m 61u 0 85u 0 86u 5m 106u 5m 107u 0)
Bload vout 0 i = v(step)*tanh(v(vout)/50m)
Cdom vout 0 {cdom}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
save vout vin vsupply#branch
tran 10n 130u 0 10n
let output = v(vout)
wrdata ldstep.dat output

* 0.2 to 5 mA and back
meas tran m_settled avg v(vout) from=22u to=25u
meas tran m_spread pp v(vout) from=22u to=25u
meas tran m_lowest min v(vout) from=25u to=46u
meas tran m_peak max v(vout) from=25u to=46u
meas tran m_highest max v(vout) from=46u to=60u
meas tran m_release min v(vout) from=46u to=60u
meas tran m_iin avg i(vsupply) from=22u to=25u

* 0 to 5 mA and back
meas tran m_zero avg v(vout) from=82u to=85u
meas tran m_zero_spread pp v(vout) from=82u to=85u
meas tran m_full_lowest min v(vout) from=85u to=106u
meas tran m_full_peak max v(vout) from=85u to=106u
meas tran m_full_highest max v(vout) from=106u to=130u
meas tran m_full_release min v(vout) from=106u to=130u

meas tran m_top max v(vout) from=22u to=130u
let vout_v = m_settled
let iin_ma = -1e3*m_iin
print vout_v iin_ma

* Each excursion is taken from the level settled before its step.
if abs(m_settled - 1.2) < 0.1 & m_spread < 0.005
  let undershoot_mv = 1e3*(m_settled - m_lowest)
  let step_peak_mv = 1e3*(m_peak - m_settled)
  let overshoot_mv = 1e3*(m_highest - m_settled)
  let release_mv = 1e3*(m_settled - m_release)
  print undershoot_mv step_peak_mv overshoot_mv release_mv
else
  echo "ldstep: the output has not settled near 1.2 V before the 0.2 to 5 mA step, so its figures are not printed"
end
if abs(m_zero - 1.2) < 0.1 & m_zero_spread < 0.005
  let full_undershoot_mv = 1e3*(m_zero - m_full_lowest)
  let full_peak_mv = 1e3*(m_full_peak - m_zero)
  let full_overshoot_mv = 1e3*(m_full_highest - m_zero)
  let full_release_mv = 1e3*(m_zero - m_full_release)
  print full_undershoot_mv full_peak_mv full_overshoot_mv full_release_mv
else
  echo "ldstep: the output has not settled near 1.2 V before the 0 to 5 mA step, so its figures are not printed"
end
if m_spread < 0.005 & m_zero_spread < 0.005
  let vout_max_v = m_top
  print vout_max_v
end
.endc

.end
