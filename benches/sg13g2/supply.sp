* supply bench, current from VDD into csa at its operating point, bias reference included
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}

* SURROUNDINGS
Cdet in 0 5p
Cload out 0 1p
Vinj inj 0 0
Xdut vdd 0 in out inj ibias irst csa

* BIAS SINKS WITH COMPLIANCE
* Both sinks return to VSS, so the reference current reaches i(vdd) through the block only.
* Each loses its current linearly below 0.1 V, as a mirror would, and a pin near VSS shows up as a shortfall.
Vibias ibias ibias_sink 0
Bibias ibias_sink 0 I = 10u*min(max(v(ibias_sink)/0.1, 0), 1)
Virst irst irst_sink 0
Birst irst_sink 0 I = {irst_nominal}*min(max(v(irst_sink)/0.1, 0), 1)
.csparam irst_nominal_a = {irst_nominal}

.control
* A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
* whose last point is no operating point.
optran 1 1 1 0 0 0

op
* The ideal source holds VDD exactly at a converged point, so 1 mV allows for rounding only.
let vdd_op = v(vdd)
print vdd_op
if abs(vdd_op - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point"
  quit 1
end
let ibias_v = v(ibias)
let ibias_ua = i(vibias)*1e6
let irst_v = v(irst)
let irst_na = i(virst)*1e9
let irst_nominal_na = irst_nominal_a*1e9
let idd_ua = -i(vdd)*1e6
print ibias_v
print ibias_ua
print irst_v
print irst_na

* A sink under 99 % of its current voids the run: idd_ua is left unprinted, so its row has no value and fails.
if (ibias_ua lt 9.9) or (irst_na lt 0.99*irst_nominal_na)
  echo "supply: a bias sink delivers under 99 % of its nominal current, so idd_ua is not printed"
else
  print idd_ua
end
.endc
.end
