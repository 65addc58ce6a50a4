icereg model: load step from 0.2 to 5 mA and back
* measure/model.tcl fills in the model card and the compiled model.
.param vdd=1.65 cdom=1n
@CARD@

* supply, reference and enable, as in the transistor bench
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

* load, stepped at 25 us and back at 46 us
Vstep step 0 pwl(0 0.2m 25u 0.2m 26u 5m 46u 5m 47u 0.2m)
Bload vout 0 i = v(step)*tanh(v(vout)/50m)
Cdom vout 0 {cdom}

.control
pre_osdi @OSDI@
tran 10n 70u 0 10n
meas tran m_settled avg v(vout) from=22u to=25u
meas tran m_lowest min v(vout) from=25u to=46u
let undershoot = 1e3*(m_settled - m_lowest)
echo "model settled $&m_settled"
echo "model undershoot $&undershoot"
set wr_singlescale
set wr_vecnames
let output = v(vout)
wrdata model_ldstep.dat output
.endc
.end
