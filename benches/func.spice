icereg main function with switching logic on the output
.param vdd=1.65 iload=5m cdom=1n icells=2u ipulse=2.5m
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13 trtol=1 rshunt=1e12 gmin=1e-11 klu
* gmin=1e-11: with the default 1e-12 the runs with 1 nF stopped in the start-up with a time
* step too small at VIN, 3.9 us in at ss_cold, and 1.7 us in at ff_cold when the steps were held
* within 2 ns instead; 18 pA more on each junction at 1.8 V does not move a 60 mV window.
* The run stops with a time step too small at some corners, in start-up or at a clock
* edge, with the default tolerances. These are the settings with which every corner ran
* through; the 1e12 ohm shunt on every node was added when ss_hot stopped at the first
* domain pulse. chgtol=1e-15 kept the clock edges through at 8 minutes a run; chgtol=1e-13
* with the breakpoints of Vpace, as in functt, does so in about 3.5 minutes. The note
* "Function benches stopped in the transient" lists what else was tried. klu: with Mk in the
* bleed, the tt run stopped with a time step too small at VIN 1.96 us in, in start-up, and
* with the KLU solver it ran through with the same figure.

.include spice/icereg.spice
.include benches/domain.spice

* supply, reference and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensource en 1k

xdut vin vout 0 vref en icereg

* load: the nominal domain, that is its capacitance, half of iload as current pulses at its
* 100 MHz clock, the kit cells clocked at 10 MHz, and a steady sink for the rest
* A pulse is 1 ns up, 1.5 ns flat and 1 ns down at 10 mA, 25 pC in each 10 ns cycle. icells is an
* estimate of the cells' mean current, which is printed as icells_ua with the other shares.
* The sinks fold back below about 0.1 V. Their expressions take the parameters bare and in
* parentheses: written with braces, the steady sink became a constant 5 mA that pulled VOUT to
* -2 V while EN was low (note "Function benches stopped in the transient").
Cdom vout 0 {cdom}
Vcells vout logicsupply 0
xlogic clockin logicsupply 0 domain
Vsteady vout steadyload 0
Bsteady steadyload 0 i = (iload - ipulse - icells)*tanh(v(steadyload)/50m)
Vpulses vout pulseload 0
Vshape shape 0 pulse(0 1 16u 1n 1n 1.5n 10n)
Bpulses pulseload 0 i = 4*ipulse*v(shape)*tanh(v(pulseload)/50m)

* clock, 10 MHz from 16 us
Vclock clocksource 0 pulse(0 1.2 16u 1n 1n 49n 100n)
Rclock clocksource clockin 100

* step control at the clock edges, as in functt
Vpace pace 0 pwl(0 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.75n 0 0.95n 0
+ 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.75n 0 50.95n 0 100n 0) r=0 td=16u
Rpace pace 0 1k

.control
set num_threads=1
* If Newton iterations miss the starting point, ngspice falls back to a short transient; its
* steps stay within 50 ns, because at 100 ns the overshoot clamp's comparators ran away in
* the first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 10u 0
save vout vcells#branch vsteady#branch vpulses#branch
tran 1n 33u 0 5n
* a transient that stopped early prints no figure
let t_end = time[length(time) - 1]
if t_end < 32.99e-6
  echo "func: the transient stopped at $&t_end s, before 33 us; no figure"
else
  meas tran m_highest max v(vout) from=21u to=33u
  meas tran m_lowest min v(vout) from=21u to=33u
  meas tran m_cells avg i(vcells) from=21u to=33u
  meas tran m_pulses avg i(vpulses) from=21u to=33u
  meas tran m_steady avg i(vsteady) from=21u to=33u
  let icells_ua = 1e6*m_cells
  let ipulses_ma = 1e3*m_pulses
  let isteady_ma = 1e3*m_steady
  print icells_ua ipulses_ma isteady_ma m_highest m_lowest
  let vout_dev_mv = 1e3*abs(m_highest - 1.2)
  if abs(m_lowest - 1.2) > abs(m_highest - 1.2)
    let vout_dev_mv = 1e3*abs(m_lowest - 1.2)
  end
  print vout_dev_mv
end
.endc

.end
