icereg dropout at full load
.param vdd=1.65 iload=5m cdom=1n
.options num_threads=1 method=gear reltol=1e-4
.csparam vdd_start={vdd}

.include spice/icereg.spice

* supply, reference and enable
* EN follows the supply, so it never stands above VIN during the sweep.
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Een ensource 0 supply 0 1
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
save vout vin vsupply#branch

* supply swept down from its nominal value
dc vsupply $&vdd_start 1.0 -2m
let input = v(vin)
let output = v(vout)
wrdata dropout.dat input output
let vout_v = v(vout)[0]
let iin_ma = -i(vsupply)[0]*1e3
print vout_v iin_ma

if abs(vout_v - 1.2) < 0.1
  let vout_limit = 0.99*vout_v
  meas dc m_vin_drop find v(vin) when v(vout)=vout_limit cross=1
  let dropout_mv = 1e3*(m_vin_drop - vout_limit)
  print dropout_mv
else
  echo "dropout: the output is off its working state at the start of the sweep, so dropout_mv is not printed"
end
.endc

.end
