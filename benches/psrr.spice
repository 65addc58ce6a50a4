icereg supply rejection by small-signal analysis
.param vdd=1.65 iload=5m cdom=1n
.options num_threads=1 method=gear reltol=1e-4

.include spice/icereg.spice

* supply with ripple source, reference and enable
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k

xdut vin vout 0 vref en icereg


* load
Iload vout 0 {iload}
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
save vout vin vsupply#branch xdut.xcore.vreff xdut.xcore.xamp.v1 xdut.xcore.isns1 xdut.xcore.pg

* operating point
op
let vout_v = v(vout)
let iin_ma = -i(vsupply)*1e3
print vout_v iin_ma
if abs(vout_v - 1.2) < 0.1
  let working = 1
else
  let working = 0
  echo "psrr: the output is off its working state, so no rejection figure is printed"
end

* ripple transfer, referred to the VIN pin
* The floor of 1e-15 keeps db() defined on a net that carries no ripple at all.
ac dec 40 100 10meg
let out_db = db(mag(v(vout)/v(vin)) + 1e-15)
let vreff_db = db(mag(v(xdut.xcore.vreff)/v(vin)) + 1e-15)
let v1_db = db(mag(v(xdut.xcore.xamp.v1)/v(vin)) + 1e-15)
let tail_db = db(mag(v(xdut.xcore.isns1)/v(vin)) + 1e-15)
meas ac m_out10k find out_db at=10k
meas ac m_out100k find out_db at=100k
meas ac m_vreff10k find vreff_db at=10k
meas ac m_v110k find v1_db at=10k
meas ac m_tail10k find tail_db at=10k

if op1.working = 1
  let psrr_10k_db = -m_out10k
  let psrr_100k_db = -m_out100k
  let vreff_10k_db = m_vreff10k
  let v1_10k_db = m_v110k
  let tail_10k_db = m_tail10k
  print psrr_10k_db psrr_100k_db vreff_10k_db v1_10k_db tail_10k_db
  wrdata psrr.dat out_db
end
.endc

.end
