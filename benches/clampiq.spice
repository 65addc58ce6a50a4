icereg overshoot clamp's standing current at the DC maximum of the output
.param vdd=1.8 cdom=1n
.options num_threads=1 method=gear reltol=1e-4

* supply, reference and enable; EN rises at 1 us
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Vref refsource 0 0.6
Rref refsource vref 10k
Cref vref 0 1p
Ven ensource 0 pwl(0 0 1u 0 1.01u {vdd})
Ren ensource en 1k

* the clamp has a supply of its own, so that its current can be read apart from the bias block's
Vclampsupply clampsupply 0 {vdd}
Rclampsupply clampsupply clampvin 0.1

xbias vin 0 en vbp vbn eni enb rdy bias
xssref vin 0 eni rdy vref vreff ssref
xdiv vout fb tap 0 fbdiv
xclamp clampvin 0 vbp vbn eni enb vreff tap shunt help clamp
* HELP low: the bleed's start-up help, which holds the clamp off while it runs, is taken as
* ended from the start, so the clamp comes up with the bias as it would without the hold
Vhelp help 0 0
xcout vout 0 cout
Cdom vout 0 {cdom}

* VOUT follows the soft start up to 1.236 V, the specification's DC maximum, and is held there;
* the shunt's drain current is read in Vshunt.
Vhold hold 0 pwl(0 0 1u 0 16u 1.236)
Rhold hold vout 0.1
Vshunt vout shunt 0

.control
set num_threads=1
save vout vclampsupply#branch vshunt#branch
* The standing current is read from a transient, since a failed operating point would
* itself become a transient and could leave the clamp's comparators in any state.
tran 10n 26u 0 50n
meas tran m_held avg v(vout) from=22u to=26u
meas tran m_supply avg i(vclampsupply) from=22u to=26u
meas tran m_shunt avg i(vshunt) from=22u to=26u
let held_v = m_held
print held_v
if abs(m_held - 1.236) < 0.002
  let standing_ua = 1e6*(abs(m_supply) + m_shunt)
  print standing_ua
else
  echo "clampiq: VOUT was not held at 1.236 V, so standing_ua is not printed"
end
.endc

.end
