icereg DC output error at light and heavy load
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


* load
Iload vout 0 0.1m
Cdom vout 0 {cdom}

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
save vout vin vsupply#branch

* light load
op
let vout_light_v = v(vout)
let iin_light_ma = -i(vsupply)*1e3
print vout_light_v iin_light_ma

* heavy load
alter @iload[dc] = 5m
op
let vout_heavy_v = v(vout)
let iin_heavy_ma = -i(vsupply)*1e3
print vout_heavy_v iin_heavy_ma

* an operating point off the working state gives no figure
let light_error = abs(op1.vout_light_v - 1.2)
let heavy_error = abs(vout_heavy_v - 1.2)
if light_error < 0.1 & heavy_error < 0.1
  let err_mv = 1e3*light_error
  if heavy_error > light_error
    let err_mv = 1e3*heavy_error
  end
  print err_mv
else
  echo "dcerr: the output is off its working state, so err_mv is not printed"
end
.endc

.end
