* linearity bench, step amplitude from 1 fC to 40 fC against the line through the origin and the 10 fC point
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}

Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Iq 0 in pulse(0 10u 50n 0.1n 0.1n 0.9n 1)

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
let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)
print ibias_pct irst_pct
if ibias_pct < 99 or irst_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point"
  quit 1
end

* one transient for each charge; a 1 ns pulse of 1 uA carries 1 fC
* Each step comes 50 ns into a transient from the operating point and is read at its peak. OUT must
* have turned back by the end of the transient, or the minimum is no peak.
alter @iq[pulse] = [ 0 1u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step0 = base - low
set step0v = "$&step0"

alter @iq[pulse] = [ 0 2.5u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step1 = base - low
set step1v = "$&step1"

alter @iq[pulse] = [ 0 5u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step2 = base - low
set step2v = "$&step2"

alter @iq[pulse] = [ 0 10u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step3 = base - low
set step3v = "$&step3"

alter @iq[pulse] = [ 0 20u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step4 = base - low
set step4v = "$&step4"

alter @iq[pulse] = [ 0 30u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step5 = base - low
set step5v = "$&step5"

alter @iq[pulse] = [ 0 40u 50n 0.1n 0.1n 0.9n 1 ]
tran 1n 600n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=600n
meas tran tail find v(out) at=600n
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let step6 = base - low
set step6v = "$&step6"

* deviation of every step from the line through the origin and the 10 fC point
let slope = $step3v/10
let deviation0 = abs($step0v/(slope*1) - 1)*100
let deviation1 = abs($step1v/(slope*2.5) - 1)*100
let deviation2 = abs($step2v/(slope*5) - 1)*100
let deviation3 = abs($step3v/(slope*10) - 1)*100
let deviation4 = abs($step4v/(slope*20) - 1)*100
let deviation5 = abs($step5v/(slope*30) - 1)*100
let deviation6 = abs($step6v/(slope*40) - 1)*100
let error_pct = max(max(max(deviation0, deviation1), max(deviation2, deviation4)), max(deviation5, deviation6))
print deviation0 deviation1 deviation2 deviation4 deviation5 deviation6
print error_pct
.endc
.end
