icereg model: digital load profile on the nominal domain
* records/run.tcl fills in the model card, the compiled model, the load and the run length.
.param vdd=1.65 cdom=1n
@CARD@

* supply, reference and enable, as in the transistor benches
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 {vdd}
Ren ensource en 1k

Nreg vin vout 0 vref en icereg_model_card

* The model's adaptive sink turns PG's own conductance negative at light load, as in the
* circuit, so Newton iterations from zero can miss the regulating point without this hint.
.nodeset v(vout)=1.2
Cdom vout 0 {cdom}

* Domain load: a steady share and current pulses at the 100 MHz clock, 1 ns up, 1.5 ns flat
* and 1 ns down, four times their average at the top. The sink folds back below about 0.1 V.
@LOAD@

* The trapezoidal rule stalled at the model's wake edge and a 1 ns step limit in its sleep,
* so these runs take gear with a 5 ns limit; the pulses' edges set their own breakpoints.
.options method=gear

.control
pre_osdi @OSDI@
tran 0.5n @STOP@ 0 5n
meas tran m_settled avg v(vout) from=@SETTLE_FROM@ to=@SETTLE_TO@
meas tran m_lowest min v(vout) from=@SETTLE_TO@ to=@STOP@
meas tran m_highest max v(vout) from=@SETTLE_TO@ to=@STOP@
echo "profile $&m_settled $&m_lowest $&m_highest"
.endc
.end
