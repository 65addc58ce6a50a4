icereg rejection of a 10 kHz supply ripple while logic on the output switches
.param vdd=1.65 iload=5m cdom=1n icells=2u ipulse=2.5m ripple=50m
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 chgtol=1e-15
* As in func, the default tolerances stop the run at a clock edge. trtol=1, which func
* needs, made this run take over 20 minutes, so it uses a 1e12 ohm shunt on every node.
* With the domain's 100 MHz pulses it takes about 26 minutes at tt with the default trtol;
* trtol=20 stopped it with a time step too small.

.include spice/icereg.spice
.include benches/domain.spice

* supply with 50 mV of 10 kHz (ripple), reference, enable
* The run starts from the enabled operating point.
Vsupply supply 0 sin({vdd} {ripple} 10k)
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k

xdut vin vout 0 vref en icereg

* load: the nominal domain, as in the func bench
* The pulse share carries its mean (ipulse) in the operating point and turns into pulses of the
* same mean after the first picosecond, so the domain does not switch on inside the DFT window.
Cdom vout 0 {cdom}
Vcells vout logicsupply 0
xlogic clockin logicsupply 0 domain
Bsteady vout 0 i = (iload - ipulse - icells)*tanh(v(vout)/50m)
Vshape shape 0 pulse(0 1 0 1n 1n 1.5n 10n)
Vstart start 0 pwl(0 0 1p 1)
Bpulses vout 0 i = (4*ipulse*v(shape)*v(start) + ipulse*(1 - v(start)))*tanh(v(vout)/50m)

* clock, 10 MHz; the DFT window holds exactly 1000 of its periods
Vclock clocksource 0 pulse(0 1.2 0 1n 1n 49n 100n)
Rclock clocksource clockin 100

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
optran 1 1 1 100n 200u 0
set wr_singlescale
set wr_vecnames
save vin vout
tran 1n 105u 0 5n
let input = v(vin)
let output = v(vout)
wrdata functt.dat input output
.endc

.end
