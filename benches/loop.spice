icereg loop gain by double injection at the feedback input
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

xdut vin vout 0 vref en fbdiv fb icereg_open


* injection between the divider tap (y) and the amplifier input (x)
* Both probe currents are taken in the direction of the loop, from y towards x:
* i(vprobey) flows from FBDIV into the junction, i(vprobex) from the junction on to FB.
Vprobey fbdiv junction 0
Iinject 0 junction dc 0 ac 0
Vprobex junction xside 0
Vinject fb xside dc 0 ac 1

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
set wr_singlescale
set wr_vecnames
save vout vin vsupply#branch fb xside vprobey#branch vprobex#branch

* operating point
op
let vout_v = v(vout)
let iin_ma = -i(vsupply)*1e3
print vout_v iin_ma

if abs(vout_v - 1.2) < 0.1
  * voltage injection
  ac dec 50 10 1g
  let tv = -v(xside)/v(fb)

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 10 1g
  let ti = -i(vprobey)/i(vprobex)
  let tv = ac1.tv
  wrdata loop.dat tv ti
else
  echo "loop: the output is off its working state, so loop.dat is not written"
end
.endc

.end
