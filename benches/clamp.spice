icereg overshoot clamp: standing current, shunt capability and a fast 5 mA release
.param vdd=1.8 cdom=1n
.options num_threads=1 method=gear reltol=1e-4

* supply, reference and enable
* EN rises at 1 us and stays high until 40 us.
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 pwl(0 0 1u 0 1.01u {vdd} 40u {vdd} 40.01u 0)
Ren ensource en 1k

* the clamp has a supply of its own, so that its current can be read apart from the bias block's
Vclampsupply clampsupply 0 {vdd}
Rclampsupply clampsupply clampvin 0.1

xbias vin 0 en vbp vbn eni enb rdy bias
xssref vin 0 eni rdy vref vreff ssref
xdiv vout fb tap 0 fbdiv
xclamp clampvin 0 vbp vbn eni enb vreff tap vout help clamp
* HELP low: the bleed's start-up help, which holds the clamp off while it runs, is taken as
* ended from the start, so the clamp comes up with the bias as it would without the hold
Vhelp help 0 0
xcout vout 0 cout
Cdom vout 0 {cdom}

* held run: VOUT ramps to 1.236 V with the soft start, steps to 1.30 V at 30 us with a 10 ns edge
* and falls back to 1.2 V before EN falls. The push source is off.
Vhold hold 0 pwl(0 0 1u 0 16u 1.236 30u 1.236 30.01u 1.30 36u 1.30 36.01u 1.2)
Rhold hold vout 0.01
Ipush 0 vout pwl(0 0 1 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout clampvin vclampsupply#branch xclamp.g @n.xclamp.xms.nsg13_hv_nmos[ids] @n.xclamp.xmpu.nsg13_hv_pmos[ids] @n.xclamp.xmlb.nsg13_hv_pmos[ids] @n.xclamp.xmlc.nsg13_hv_nmos[ids] @n.xclamp.xmrep.nsg13_hv_nmos[ids] @n.xclamp.xme1.nsg13_hv_nmos[ids]
tran 5n 42u 0
let shunt = @n.xclamp.xms.nsg13_hv_nmos[ids]
let drive = @n.xclamp.xmpu.nsg13_hv_pmos[ids] + @n.xclamp.xmlb.nsg13_hv_pmos[ids] - @n.xclamp.xmlc.nsg13_hv_nmos[ids] - @n.xclamp.xmrep.nsg13_hv_nmos[ids] - @n.xclamp.xme1.nsg13_hv_nmos[ids]
let clampsupply = -i(vclampsupply)

* VOUT held at 1.236 V, 24 to 29 us after EN
meas tran m_held avg v(vout) from=25u to=30u
meas tran m_supply avg clampsupply from=25u to=30u
meas tran m_shunt avg shunt from=25u to=30u
* VOUT held at 1.30 V
meas tran m_high avg v(vout) from=35u to=36u
meas tran m_shunt130 avg shunt from=35u to=36u
meas tran m_drive max drive from=30u to=31u
* EN low, VOUT held at 1.2 V
meas tran m_supply_off avg clampsupply from=41.5u to=42u
meas tran m_shunt_off avg shunt from=41.5u to=42u

let held_v = m_held
let high_v = m_high
print held_v high_v
if abs(m_held - 1.236) < 0.002 & abs(m_high - 1.30) < 0.005
  let standing_ua = 1e6*(m_supply + m_shunt)
  let shunt_ma_130 = 1e3*m_shunt130
  let drive_peak_ua = 1e6*m_drive
  let clamp_off_na = 1e9*abs(m_supply_off + m_shunt_off)
  print standing_ua shunt_ma_130 drive_peak_ua clamp_off_na
else
  echo "clamp: VOUT was not held at 1.236 V and 1.30 V, so the held figures are not printed"
end

* release run: VOUT near 1.2 V from 1.24 V through 1 kohm, 5 mA pushed in with a 10 ns edge
* at 20 us and taken away again at 26 us; EN stays high.
alter @vhold[pwl] = [ 0 0 1u 0 16u 1.24 ]
alter rhold 1k
alter @ipush[pwl] = [ 0 0 20u 0 20.01u 5m 26u 5m 26.01u 0 ]
tran 1n 30u 0
let shunt = @n.xclamp.xms.nsg13_hv_nmos[ids]
let drive = @n.xclamp.xmpu.nsg13_hv_pmos[ids] + @n.xclamp.xmlb.nsg13_hv_pmos[ids] - @n.xclamp.xmlc.nsg13_hv_nmos[ids] - @n.xclamp.xmrep.nsg13_hv_nmos[ids] - @n.xclamp.xme1.nsg13_hv_nmos[ids]
meas tran m_start avg v(vout) from=19u to=20u
meas tran m_max max v(vout) from=20u to=26u
meas tran m_min min v(vout) from=20.1u to=26u
meas tran m_t5 when shunt=5m rise=1 from=20u
meas tran m_drive2 max drive from=20u to=21u
meas tran m_settled avg v(vout) from=25u to=26u
meas tran m_shunt_end avg shunt from=25u to=26u
* let-go: the push is gone, so the shunt must fall away while VOUT returns towards 1.24 V
meas tran m_letgo when shunt=0.1m fall=1 from=26u
meas tran m_after min v(vout) from=26u to=30u

let start_v = m_start
print start_v
if abs(m_start - 1.2) < 0.01 & m_t5 > 20u & m_letgo > 26u
  let vout_max_v = m_max
  let vout_min_v = m_min
  let t5_ns = 1e9*(m_t5 - 20u)
  let release_drive_ua = 1e6*m_drive2
  let clamp_v = m_settled
  let shunt_end_ma = 1e3*m_shunt_end
  let letgo_ns = 1e9*(m_letgo - 26u)
  let after_min_v = m_after
  print vout_max_v vout_min_v t5_ns release_drive_ua clamp_v shunt_end_ma letgo_ns after_min_v
else
  echo "clamp: the release run did not start near 1.2 V, or the shunt never reached 5 mA or never let go"
end
let output = v(vout)
let gate = v(xclamp.g)
wrdata clamp.dat output gate shunt
.endc

.end
