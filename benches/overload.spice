icereg recovery from an output pulled to 0.6 V through 10 ohm for 5 us
.param vdd=1.65 iload=0.1m cdom=1n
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

* load, and the fault: 10 ohm to 0.6 V from 5 to 10 us, with 10 ns edges
* The sink folds back below about 0.1 V, so that it cannot drive an unpowered output negative.
Bload vout 0 i = {iload}*tanh(v(vout)/50m)
Cdom vout 0 {cdom}
Vpull pull 0 pwl(0 0 5u 0 5.01u 1 10u 1 10.01u 0)
Bpull vout 0 i = v(pull)*(v(vout) - 0.6)/10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
save vout vsupply#branch
tran 5n 40u 0 5n
meas tran m_settled avg v(vout) from=3u to=5u
meas tran m_pulled min v(vout) from=5u to=10u
meas tran m_iin min i(vsupply) from=5u to=10u
let vout_v = m_settled
let pulled_v = m_pulled
let short_ma = -1e3*m_iin
print vout_v pulled_v short_ma
let output = v(vout)
wrdata overload.dat output
.endc

.end
