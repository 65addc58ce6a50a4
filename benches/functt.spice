icereg rejection of a 10 kHz supply ripple while logic on the output switches
.param vdd=1.65 iload=5m cdom=10p icells=2u
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 chgtol=1e-15
* As in func, the default tolerances stop the run at a clock edge. trtol=1, which func
* needs, made this run take over 20 minutes, so it uses a 1e12 ohm shunt on every node.

.include spice/icereg.spice
.include benches/domain.spice

* supply with 50 mV of 10 kHz, reference, enable
* The run starts from the enabled operating point.
Vsupply supply 0 sin({vdd} 50m 10k)
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k

xdut vin vout 0 vref en icereg

* load: the logic and a steady sink for the rest of iload
Cdom vout 0 {cdom}
Vcells vout logicsupply 0
xlogic clockin logicsupply 0 domain
* The sink's parameters stand bare and in parentheses, as in the func bench.
Bsteady vout 0 i = (iload - icells)*tanh(v(vout)/50m)

* clock, 10 MHz; the DFT window holds exactly 1000 of its periods
Vclock clocksource 0 pulse(0 1.2 0 1n 1n 49n 100n)
Rclock clocksource clockin 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin vout
tran 1n 105u 0 5n
let input = v(vin)
let output = v(vout)
wrdata functt.dat input output
.endc

.end
