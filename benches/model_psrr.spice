icereg model: supply rejection
* measure/model.tcl fills in the model card and the compiled model.
.param vdd=1.65 iload=5m cdom=1n
@CARD@

* supply with ripple source, reference and enable, as in the transistor bench
Vsupply supply 0 {vdd} ac 1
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

* load
Iload vout 0 {iload}
Cdom vout 0 {cdom}

.control
pre_osdi @OSDI@
op
let vout_v = v(vout)
echo "model vout $&vout_v"
ac dec 40 10 10meg
let out_db = db(mag(v(vout)/v(vin)) + 1e-15)
meas ac m_out10k find out_db at=10k
let rejection = -m_out10k
echo "model rejection $&rejection"

* rejection at each decade, and the least over the band with its frequency
meas ac m_out10 find out_db at=10
meas ac m_out100 find out_db at=100
meas ac m_out1k find out_db at=1k
meas ac m_out100k find out_db at=100k
meas ac m_out1meg find out_db at=1meg
meas ac m_out10meg find out_db at=10meg
let worst = 0
let index = 0
while index < length(out_db)
  if out_db[index] > out_db[worst]
    let worst = index
  end
  let index = index + 1
end
let least = -out_db[worst]
let at_least = real(frequency[worst])
echo "model rejection_decades $&m_out10 $&m_out100 $&m_out1k $&m_out10k $&m_out100k $&m_out1meg $&m_out10meg"
echo "model rejection_least $&least $&at_least"
set wr_singlescale
set wr_vecnames
wrdata model_psrr.dat out_db
.endc
.end
