* recovery bench: OUT after 1 pC into IN and a 10 fC pulse 3 ms later, after leakage steps of 0 to 10 nA
* and 10 nA to 0, and after a supply dip to 0.6 V for 10 us
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 50n {vdd} 150n {vdd} 10.15u {vdd} 10.25u {vdd})
.csparam vdd_set = {vdd}

* CSA WITH ITS DETECTOR AND LOAD
* Every source below rests quiet in the netlist, because reset brings back these values; each transient
* alters the one it drives.
Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Iq 0 in pwl(0 0 50n 0 50.1n 0 51n 0 51.1n 0 3.0001m 0 3.0001001m 0 3.000101m 0 3.0001011m 0)
Ileak 0 in dc 0 ac 0 pwl(0 0 50n 0 51n 0)

* Edges every 5 ns in the two windows where a 10 fC step is read, so the steps there stay short
Vpace pace 0 pulse(0 1 0 2.5n 2.5n 0 5n 80)
Vpace2 pace2 0 pulse(0 1 3.0000m 2.5n 2.5n 0 5n 80)

.control
* A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
* whose last point is no operating point.
optran 1 1 1 0 0 0
set vddv = "$&vdd_set"

* REST WITHOUT LEAKAGE
op
* The ideal source holds VDD exactly at a converged point, so 1 mV allows for rounding only.
let vdd_op = v(vdd)
print vdd_op
if abs(vdd_op - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point"
  quit 1
end
let out0 = v(out)
let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)
let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)
print out0 ibias_pct irst_pct
if ibias_pct < 99 or irst_pct < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point"
  quit 1
end
set out0v = "$&out0"

* Gear integration, because with the trapezoidal rule the 1 pC transient stopped on a timestep too small
* at S while SX charged C_s. reset undoes options, so they are set again after each one.
option method=gear maxord=2 trtol=1

* 10 fC AT REST
* The step is OUT 10 ns before the pulse less OUT 300 ns after it, read the same way after the overload.
alter @iq[pwl] = [ 0 0 50n 0 50.1n 10u 51n 10u 51.1n 0 3.0001m 0 3.0001001m 0 3.000101m 0 3.0001011m 0 ]
tran 1n 400n 0 2u
meas tran rest_base find v(out) at=40n
meas tran rest_low find v(out) at=350n
let rest_step_mv = (rest_base - rest_low)*1e3
print rest_step_mv
set rest_stepv = "$&rest_step_mv"

* 1 pC, THEN 10 fC 3 ms LATER
alter @iq[pwl] = [ 0 0 50n 0 50.1n 1m 51n 1m 51.1n 0 3.0001m 0 3.0001001m 10u 3.000101m 10u 3.0001011m 0 ]
tran 1n 3.0005m 0 2u
meas tran overload_out find v(out) at=3.00005m
meas tran overload_base find v(out) at=3.00009m
meas tran overload_low find v(out) at=3.00040m
let overload_mv = (overload_out - $out0v)*1e3
let recovery_overload_mv = abs(overload_mv)
let overload_step_mv = (overload_base - overload_low)*1e3
let recovery_overload_gain_pct = 100*(overload_step_mv/$rest_stepv - 1)
print overload_mv recovery_overload_mv overload_step_mv recovery_overload_gain_pct
alter @iq[pwl] = [ 0 0 50n 0 50.1n 0 51n 0 51.1n 0 3.0001m 0 3.0001001m 0 3.000101m 0 3.0001011m 0 ]

* SUPPLY DIP
* VDD falls to 0.6 V in 100 ns, stays 10 us and comes back in 100 ns; OUT is read 1 ms after. Steps of
* at most 500 ns, because with 2 us the transient stopped on a timestep too small at TD 4 us after the dip
* at ff; 500 ns and 100 ns read the same OUT within 0.5 mV there.
alter @vdd[pwl] = [ 0 $vddv 50n $vddv 150n 0.6 10.15u 0.6 10.25u $vddv ]
tran 1n 1.01025m 0 500n
meas tran dip_out find v(out) at=1.01025m
meas tran dip_in_max max v(in) from=0 to=1.01025m
let dip_mv = (dip_out - $out0v)*1e3
let recovery_dip_mv = abs(dip_mv)
print dip_mv recovery_dip_mv dip_in_max
alter @vdd[pwl] = [ 0 $vddv 50n $vddv 150n $vddv 10.15u $vddv 10.25u $vddv ]

* REST WITH 10 nA AND THE SERVO'S TIME CONSTANT
* The leakage is swept up from 0, and its last point is the first guess of every later analysis.
dc ileak 0 10n 1n
.include benches/sg13g2/csa_nodesets_update.spice
option method=gear maxord=2 trtol=1
alter ileak dc = 10n
op
let out0_leak = v(out)
print out0_leak
set out0_leakv = "$&out0_leak"
alter @ileak[acmag] = 1
ac dec 40 0.1 10meg
let zout = mag(v(out))
meas ac zpeak max zout
let zcorner = zpeak/sqrt(2)
set zcornerv = "$&zcorner"
meas ac f_servo when zout=$zcornerv rise=1
let servo_tau_us = 1e6/(2*pi*f_servo)
print servo_tau_us
alter @ileak[acmag] = 0
let t_settle = 51e-9 + 10*servo_tau_us*1e-6
set t_settlev = "$&t_settle"
let t_stop = t_settle + 10e-6
set t_stopv = "$&t_stop"

* 10 nA TO 0
alter @ileak[pwl] = [ 0 10n 50n 10n 51n 0 ]
tran 1n $t_stopv 0 2u
meas tran leak_down_out find v(out) at=$t_settlev
let leak_down_mv = (leak_down_out - $out0v)*1e3
let recovery_leak_down_mv = abs(leak_down_mv)
print leak_down_mv recovery_leak_down_mv

* 0 TO 10 nA
* A sweep back down to 0 leaves the first guesses at the rest without leakage.
dc ileak 10n 0 -1n
.include benches/sg13g2/csa_nodesets_update.spice
option method=gear maxord=2 trtol=1
alter @ileak[pwl] = [ 0 0 50n 0 51n 10n ]
tran 1n $t_stopv 0 2u
meas tran leak_up_out find v(out) at=$t_settlev
let leak_up_mv = (leak_up_out - $out0_leakv)*1e3
let recovery_leak_up_mv = abs(leak_up_mv)
print leak_up_mv recovery_leak_up_mv
.endc
.end
