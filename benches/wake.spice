icereg abrupt wake and sleep of the domain: 0.1 to 5 mA and back, boost mode idle
.param vdd=1.65 cdom=1n edge=10n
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

* load: the domain wakes at 10 us and sleeps at 30 us, each change taking {edge}
* The sink folds back below about 0.1 V, so that it cannot drive an unpowered output negative.
Vstep step 0 pwl(0 0.1m 10u 0.1m {10u + edge} 5m 30u 5m {30u + edge} 0.1m)
Bload vout 0 i = v(step)*tanh(v(vout)/50m)
Cdom vout 0 {cdom}

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
save vout
* The edges are breakpoints; between them the step is held within 20 ns, a fifth of the
* fastest ringing seen (about 8 MHz), and the record runs 25 us past the sleep, which
* the slowest recovery (ss_cold, 1.8 V) needed.
tran 5n 55u 0 20n

meas tran m_settled avg v(vout) from=7u to=10u
meas tran m_spread pp v(vout) from=7u to=10u
meas tran m_wake_low min v(vout) from=10u to=30u
meas tran m_wake_high max v(vout) from=10u to=30u
meas tran m_sleep_high max v(vout) from=30u to=55u
meas tran m_sleep_low min v(vout) from=30u to=55u
let vout_v = m_settled
print vout_v

* Excursions are taken from 1.2 V, the level the domain is built for.
if abs(m_settled - 1.2) < 0.1 & m_spread < 0.005
  let wake_dip_mv = 1e3*(1.2 - m_wake_low)
  let wake_rise_mv = 1e3*(m_wake_high - 1.2)
  let sleep_rise_mv = 1e3*(m_sleep_high - 1.2)
  let sleep_dip_mv = 1e3*(1.2 - m_sleep_low)
  let vout_max_v = max(m_wake_high, m_sleep_high)
  let vout_min_v = min(m_wake_low, m_sleep_low)
  print wake_dip_mv wake_rise_mv sleep_rise_mv sleep_dip_mv vout_max_v vout_min_v
else
  echo "wake: the output has not settled near 1.2 V before the wake, so no figure is printed"
end
.endc

.end
