* charge bench, step at 10 fC into 5 pF against 1/C_F, with C_F measured at 1 MHz at the same operating point;
* the same circuit with 10 nA of leakage into IN is benches/sg13g2/charge_leak.sp
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}
.csparam cf_drawn_set = {cf_drawn}

* CSA WITH ITS DETECTOR, LOAD AND LEAKAGE
Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Iq 0 in pulse(0 10u 50n 0.1n 0.1n 0.9n 1)
Ileak 0 in dc 0 ac 0

* AC CURRENT INTO OUT, FOR C_F
Iout 0 out dc 0 ac 0

.control
* A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
* whose last point is no operating point.
optran 1 1 1 0 0 0

* PASS WITHOUT LEAKAGE

* operating point and the sinks' compliance
op
* The ideal source holds VDD exactly at a converged point, so 1 mV allows for rounding only.
let vdd_op = v(vdd)
print vdd_op
if abs(vdd_op - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point"
  quit 1
end
let vin0 = v(in)
let vout0 = v(out)
let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)
print vin0 vout0 ibias_pct irst_pct
if ibias_pct < 99 or irst_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point"
  quit 1
end

* C_F at the operating point
* C_F is the block's transfer admittance from OUT to IN at 1 MHz, the current into IN held at AC ground
* per volt on OUT. Two AC runs give it, a current into IN (a1, b1 on IN and OUT) and one into OUT (a2, b2):
* y12 = a2/(a2 b1 - a1 b2). A second copy of the block with IN and OUT held by sources did the same, but
* its own servo had no loop around it and its operating point failed on the extracted block.
alter @ileak[acmag] = 1
ac lin 1 1meg 1meg
let a1r = real(v(in))
let a1i = imag(v(in))
let b1r = real(v(out))
let b1i = imag(v(out))
set a1rv = "$&a1r"
set a1iv = "$&a1i"
set b1rv = "$&b1r"
set b1iv = "$&b1i"
alter @ileak[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1meg 1meg
let y12 = v(in)/(v(in)*($b1rv + j($b1iv)) - ($a1rv + j($a1iv))*v(out))
alter @iout[acmag] = 0
let cf_ff = -imag(y12)/(2*pi*1e6)*1e15
print cf_ff
set cfv = "$&cf_ff"

* C_F against the drawn units
if cf_drawn_set > 0
else
  echo "error: cf_drawn is not a positive capacitance"
  quit 1
end
let cf_drawn_error_pct = 100*(cf_ff*1e-15/cf_drawn_set - 1)
print cf_drawn_error_pct

* step and rise
* The step comes 50 ns into a transient that starts at the operating point, and is read at its peak,
* under 110 ns after the charge at every corner. Steps of at most 1 ns: against 0.1 ns the extracted
* block at tt reads the same gain error within 0.01 % and the same rise within 0.2 %.
tran 1n 350n 0 1n
meas tran base find v(out) at=40n
meas tran low min v(out) from=50n to=350n
meas tran tail find v(out) at=350n
let step_mv = (base - low)*1e3
* OUT must have turned back by the end of the transient, or the minimum is no peak.
if tail - low > 1e-3*(base - low)
else
  echo "error: OUT is still falling at the end of the transient"
  quit 1
end
let gain_error_pct = 100*((base - low)/(10e-15/($cfv*1e-15)) - 1)
let l10 = base - 0.1*(base - low)
let l90 = base - 0.9*(base - low)
set l10v = "$&l10"
set l90v = "$&l90"
meas tran t10 when v(out)=$l10v fall=1 from=50n
meas tran t90 when v(out)=$l90v fall=1 from=50n
let rise_ns = (t90 - t10)*1e9
print step_mv gain_error_pct rise_ns
.endc
.end
