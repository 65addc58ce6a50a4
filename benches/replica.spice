icereg replica loop gain by double injection in the adaptive sink path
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

xdut vin vout 0 vref en isnsp isns icereg_replica

* injection between the stage-2 replica's drain (y) and the adaptive sink's input (x)
* The main loop stays closed. Probe currents run from y towards x, as in the loop bench.
Vprobey isnsp junction 0
Iinject 0 junction dc 0 ac 0
Vprobex junction xside 0
Vinject isns xside dc 0 ac 1

* load
Iload vout 0 {iload}
Cdom vout 0 {cdom}

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
save vout vin vsupply#branch isns xside vprobey#branch vprobex#branch

* operating point
op
let vout_v = v(vout)
let iin_ma = -i(vsupply)*1e3
let isns_ua = i(vprobex)*1e6
print vout_v iin_ma isns_ua

if abs(vout_v - 1.2) < 0.1
  * voltage injection
  ac dec 20 10 100meg
  let tv = -v(xside)/v(isns)

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 10 100meg
  let ti = -i(vprobey)/i(vprobex)
  let tv = ac1.tv

  * Middlebrook's combination; the local loop must stay well below unity at every frequency
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(gain)
  meas ac m_peak max gain_db
  let replica_gain_db = m_peak
  print replica_gain_db
else
  echo "replica: the output is off its working state, so no figure is printed"
end
.endc

.end
