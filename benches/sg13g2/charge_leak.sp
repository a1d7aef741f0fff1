* charge bench with 10 nA of leakage into IN: C_F at that operating point, the servo's time constant,
* the step and its rise, and the undershoot over 600 us; its figures are named *_leak
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}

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

* PASS WITH 10 nA INTO IN
* The leakage is swept up from 0, and its last point is the first guess of every later analysis. A
* direct operating point with 10 nA stops up to 0.7 mV off the servo's balance, because the servo's
* integrator leaves Newton slow along S, and at ff the undershoot then read 0.93 % for 2.12 %.
dc ileak 0 10n 1n
.include benches/sg13g2/csa_nodesets_update.spice
alter ileak dc = 10n
op
* The ideal source holds VDD exactly at a converged point, so 1 mV allows for rounding only.
let vdd_op_leak = v(vdd)
print vdd_op_leak
if abs(vdd_op_leak - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point with leakage"
  quit 1
end
let vin0_leak = v(in)
let vout0_leak = v(out)
let drop_mv_leak = (v(in) - v(out))*1e3
let ibias_pct_leak = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct_leak = 100*min(max(v(irst)/0.1, 0), 1)
print vin0_leak vout0_leak drop_mv_leak ibias_pct_leak irst_pct_leak
if ibias_pct_leak < 99 or irst_pct_leak < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point with leakage"
  quit 1
end

* C_F at this operating point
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
let cf_ff_leak = -imag(y12)/(2*pi*1e6)*1e15
print cf_ff_leak
set cfv = "$&cf_ff_leak"

* servo and reset time constants: the band pass from a current into IN to OUT, R_F s tau_s over
* (s^2 tau_F tau_s + s tau_s + 1), whose -3 dB corners are 1/tau_s and 1/tau_F while tau_s >> tau_F
alter @ileak[acmag] = 1
ac dec 40 0.1 10meg
let zout = mag(v(out))
meas ac zpeak max zout
let zcorner = zpeak/sqrt(2)
set zcornerv = "$&zcorner"
meas ac f_servo when zout=$zcornerv rise=1
meas ac f_reset when zout=$zcornerv fall=1
let servo_tau_us_leak = 1e6/(2*pi*f_servo)
let reset_tau_us_leak = 1e6/(2*pi*f_reset)
let servo_ratio_leak = servo_tau_us_leak/reset_tau_us_leak
print servo_tau_us_leak reset_tau_us_leak servo_ratio_leak
alter @ileak[acmag] = 0

* step and rise, 50 ns into a transient from the operating point
tran 1n 350n 0 1n
meas tran base_leak find v(out) at=40n
meas tran low_leak min v(out) from=50n to=350n
meas tran tail_leak find v(out) at=350n
let step_mv_leak = (base_leak - low_leak)*1e3
* OUT must have turned back by the end of the transient, or the minimum is no peak.
if tail_leak - low_leak > 1e-3*(base_leak - low_leak)
else
  echo "error: OUT is still falling at the end of the transient with leakage"
  quit 1
end
let gain_error_pct_leak = 100*((base_leak - low_leak)/(10e-15/($cfv*1e-15)) - 1)
let l10 = base_leak - 0.1*(base_leak - low_leak)
let l90 = base_leak - 0.9*(base_leak - low_leak)
set l10v = "$&l10"
set l90v = "$&l90"
meas tran t10_leak when v(out)=$l10v fall=1 from=50n
meas tran t90_leak when v(out)=$l90v fall=1 from=50n
let rise_ns_leak = (t90_leak - t10_leak)*1e9
print step_mv_leak gain_error_pct_leak rise_ns_leak
set stepv = "$&step_mv_leak"

* undershoot with the servo carrying the leakage: OUT returning above its rest level after the step,
* over 600 us (15 tau_F at the slowest corner)
tran 50n 600u 0 200n
meas tran rest_leak find v(out) at=40n
meas tran over_leak max v(out) from=8u to=600u
let undershoot_pct_leak = 100*(over_leak - rest_leak)*1e3/$stepv
print undershoot_pct_leak
.endc
.end
