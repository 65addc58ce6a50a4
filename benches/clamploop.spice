icereg overshoot clamp's loop gain by double injection at its input, the clamp held conducting
.param vdd=1.65 cdom=1n ishunt=5m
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

xdut vin vout 0 vref en tapdiv tap shunt icereg_clamp
Vshunt vout shunt 0

* injection between the divider's clamp tap (y) and the clamp's input (x)
* Both probe currents are taken in the direction of the loop, from y towards x.
Vprobey tapdiv junction 0
Iinject 0 junction dc 0 ac 0
Vprobex junction xside 0
Vinject tap xside dc 0 ac 1

* A source pushes current into VOUT, as the pass device does after a fast load release, and is
* set so that the clamp's shunt sinks {ishunt}; the regulator's own loop rests at its PG clamp
* and stage 2's feedforward copy sinks what it can before the clamp conducts.
Ipush supply vout 0
Vtarget target 0 {ishunt}
Cdom vout 0 {cdom}

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
set wr_singlescale
set wr_vecnames
save vout vin target vsupply#branch vshunt#branch tap xside vprobey#branch vprobex#branch

* the push that makes the shunt sink {ishunt}: the shunt's current follows the push nearly
* one for one once the clamp conducts, so 50 uA steps and linear interpolation find it
dc ipush 0 12m 50u
let excess = i(vshunt) - v(target)
meas dc m_push when excess=0
set push = $&m_push
alter ipush dc = $push

* operating point: the output above the clamp's threshold of about 1.27 V
op
let vout_v = v(vout)
let iin_ma = -i(vsupply)*1e3
let push_ma = 1e3*$push
let shunt_ma = 1e3*i(vshunt)
print vout_v iin_ma push_ma shunt_ma

if vout_v > 1.25 & vout_v < 1.32
  * voltage injection
  ac dec 50 10 1g
  let tv = -v(xside)/v(tap)

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 10 1g
  let ti = -i(vprobey)/i(vprobex)
  let tv = ac1.tv
  wrdata clamploop.dat tv ti
else
  echo "clamploop: the output is not held in the clamp's range, so clamploop.dat is not written"
end
.endc

.end
