* startup bench, OUT against its operating point 50 us after a 1 us supply ramp; a second pass in the same
* run with 10 nA into IN, where OUT must settle within 10 servo time constants
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Ileak 0 in dc 0 ac 0

.control
* operating point at the full supply and the sinks' compliance there
op
let out0 = v(out)
let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)
print out0 ibias_pct irst_pct
if ibias_pct < 99 or irst_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point"
  quit 1
end
set out0v = "$&out0"

* ramp from rest; every node starts at 0 V
tran 10n 51u uic
meas tran out_end find v(out) at=51u
meas tran in_end find v(in) at=51u
meas tran ibias_end find v(ibias) at=51u
meas tran irst_end find v(irst) at=51u
let miss_mv = abs(out_end - $out0v)*1e3
let settled = 0
if miss_mv < 20
  let settled = 1
end
let ibias_end_pct = 100*min(max(ibias_end/0.1, 0), 1)
let irst_end_pct = 100*min(max(irst_end/0.1, 0), 1)
print miss_mv ibias_end_pct irst_end_pct
if ibias_end_pct < 99 or irst_end_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at the end of start-up"
  quit 1
end
print settled

* PASS WITH 10 nA INTO IN
alter ileak dc = 10n
op
let out0_leak = v(out)
let ibias_pct_leak = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct_leak = 100*min(max(v(irst)/0.1, 0), 1)
print out0_leak ibias_pct_leak irst_pct_leak
if ibias_pct_leak < 99 or irst_pct_leak < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point with leakage"
  quit 1
end
set out0v = "$&out0_leak"

* the servo's time constant at this operating point, from the low corner of the band pass IN to OUT
alter @ileak[acmag] = 1
ac dec 40 0.1 10meg
let zout = mag(v(out))
meas ac zpeak max zout
let zcorner = zpeak/sqrt(2)
set zcornerv = "$&zcorner"
meas ac f_servo when zout=$zcornerv rise=1
let servo_tau_us_leak = 1e6/(2*pi*f_servo)
print servo_tau_us_leak
alter @ileak[acmag] = 0

* ramp from rest with the leakage flowing; every node starts at 0 V, C_s too, so the sink starts off.
* Steps of at most 100 ns, because the folding node falls by 0.9 V within 0.1 us once IN reaches its
* level, and at 300 ns ngspice stopped there on a timestep too small at ff.
let t_end = 1e-6 + 10*servo_tau_us_leak*1e-6
set t_endv = "$&t_end"
tran 10n $t_endv 0 100n uic
meas tran out_end_leak find v(out) at=$t_endv
meas tran ibias_end_leak find v(ibias) at=$t_endv
meas tran irst_end_leak find v(irst) at=$t_endv
let miss_mv_leak = abs(out_end_leak - $out0v)*1e3
let settled_leak = 0
if miss_mv_leak < 20
  let settled_leak = 1
end
let ibias_end_pct_leak = 100*min(max(ibias_end_leak/0.1, 0), 1)
let irst_end_pct_leak = 100*min(max(irst_end_leak/0.1, 0), 1)
print miss_mv_leak ibias_end_pct_leak irst_end_pct_leak
if ibias_end_pct_leak < 99 or irst_end_pct_leak < 99
  echo "error: a bias sink delivers under 99 % of its current at the end of start-up with leakage"
  quit 1
end
print settled_leak
.endc
.end
