icereg rejection of a 10 kHz supply ripple while logic on the output switches
.param vdd=1.65 iload=5m cdom=1n icells=2u ipulse=2.5m ripple=50m
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 chgtol=1e-12 klu
* A long step across the switching of the kit cells at a clock edge makes the Newton
* iterations run away, PSP returns a NaN and every retry fails, so the run stops with a
* time step too small. chgtol=1e-15 avoided this by keeping every step in the logic near
* 5 ps, at 30 minutes a run. chgtol=1e-12 lets the step grow again, and the breakpoints of
* Vpace keep it short where the switching starts; psrr_10k_db moved by 0.05 dB. The 1e12
* ohm shunt on every node is kept from func. klu: as in func (note "Function benches stopped in
* the transient"); 48.30 dB at tt, as before.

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
* The pulse shape is worked out from the time, so its 42 000 corners are not breakpoints.
* Between clock edges the 1 ns largest step puts one point on each 1 ns edge, which
* integrates to exactly 25 pC a pulse; with the shorter steps at the clock edges the charge
* came out 0.4% high over 5 us.
Cdom vout 0 {cdom}
Vcells vout logicsupply 0
xlogic clockin logicsupply 0 domain
Bsteady vout 0 i = (iload - ipulse - icells)*tanh(v(vout)/50m)
Bshape shape 0 v = min(1, max(0, min(time - 10n*floor(time/10n), 3.5n - time + 10n*floor(time/10n))/1n))
Vstart start 0 pwl(0 0 1p 1)
Bpulses vout 0 i = (4*ipulse*v(shape)*v(start) + ipulse*(1 - v(start)))*tanh(v(vout)/50m)

* clock, 10 MHz; the DFT window holds exactly 1000 of its periods
Vclock clocksource 0 pulse(0 1.2 0 1n 1n 49n 100n)
Rclock clocksource clockin 100

* step control at the clock edges
* Each corner of this source is a breakpoint, after which ngspice restarts with a short
* step: from 0.3 to 0.6 ns into each edge the clock buffer starts to switch, and the
* flip-flops follow near 0.75 and 0.95 ns.
Vpace pace 0 pwl(0 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.75n 0 0.95n 0
+ 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.75n 0 50.95n 0 100n 0) r=0
Rpace pace 0 1k

.control
set num_threads=1
* Newton iterations from zero often miss this operating point, so the fallback is a
* transient from power-up that runs long enough for the soft start and its help to end.
* Its steps stay within 50 ns: at 100 ns the overshoot clamp's comparators ran away in the
* first steps at ff_cold and the fallback stopped with a time step too small.
optran 1 1 1 50n 200u 0
set wr_singlescale
set wr_vecnames
save vin vout
tran 1n 105u 0 1n
let input = v(vin)
let output = v(vout)
wrdata functt.dat input output
.endc

.end
