icereg main function with switching logic on the output
.param vdd=1.65 iload=5m cdom=10p icells=2u
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15 trtol=1
* The run stops with a time step too small at some corners, in start-up or at a clock
* edge, with the default tolerances. These are the settings with which every corner ran
* through. The note "Function benches stopped in the transient" lists what else was tried.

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

* load: the logic and a steady sink for the rest of iload
* icells is an estimate of the logic's mean current, which is printed as icells_ua.
* The sink folds back below about 0.1 V. Its expression takes the parameters bare and in
* parentheses: written with braces, it became a constant 5 mA that pulled VOUT to -2 V while
* EN was low (note "Function benches stopped in the transient").
Cdom vout 0 {cdom}
Vcells vout logicsupply 0
xlogic clockin logicsupply 0 domain
Bsteady vout 0 i = (iload - icells)*tanh(v(vout)/50m)

* clock, 10 MHz from 16 us
Vclock clocksource 0 pulse(0 1.2 16u 1n 1n 49n 100n)
Rclock clocksource clockin 100

.control
set num_threads=1
save vout vcells#branch
tran 1n 33u 0 5n
* a transient that stopped early prints no figure
let t_end = time[length(time) - 1]
if t_end < 32.99e-6
  echo "func: the transient stopped at $&t_end s, before 33 us; no figure"
else
  meas tran m_highest max v(vout) from=21u to=33u
  meas tran m_lowest min v(vout) from=21u to=33u
  meas tran m_cells avg i(vcells) from=21u to=33u
  let icells_ua = 1e6*m_cells
  print icells_ua m_highest m_lowest
  let vout_dev_mv = 1e3*abs(m_highest - 1.2)
  if abs(m_lowest - 1.2) > abs(m_highest - 1.2)
    let vout_dev_mv = 1e3*abs(m_lowest - 1.2)
  end
  print vout_dev_mv
end
.endc

.end
