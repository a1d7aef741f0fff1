* servo offset bench, the DC drop across the reset device with no leakage and with 10 nA into IN
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}

Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Ileak 0 in dc 0

.control
* A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
* whose last point is no operating point.
optran 1 1 1 0 0 0

* The leakage is swept up from 0, which converges at every step, as in the start-up bench.
dc ileak 0 10n 1n
let vdd_error = vecmax(abs(v(vdd) - vdd_set))
print vdd_error
if vdd_error < 1m
else
  echo "error: VDD is off its set level at an operating point of the sweep"
  quit 1
end
let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)
let delivered_pct = min(vecmin(ibias_pct), vecmin(irst_pct))
print delivered_pct
if delivered_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at an operating point of the sweep"
  quit 1
end

* drop across the reset device, IN less OUT
let drop_mv = (v(in)[0] - v(out)[0])*1e3
let drop_leak_mv = (v(in)[10] - v(out)[10])*1e3
print drop_mv drop_leak_mv
.endc
.end
