* undershoot case, OUT over 3 ms after a 10 fC step with 10 nA into IN, and the same transient without the step
Vdd vdd 0 {vdd}
.csparam vdd_set = {vdd}

Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Iq 0 in pulse(0 10u 50n 0.1n 0.1n 0.9n 1)
Ileak 0 in dc 0

.control
optran 1 1 1 0 0 0

* operating point with leakage, as in charge_leak.sp
dc ileak 0 10n 1n
.include benches/sg13g2/csa_nodesets_update.spice
alter ileak dc = 10n
op
let vdd_op_leak = v(vdd)
print vdd_op_leak
if abs(vdd_op_leak - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point with leakage"
  quit 1
end

* WITH THE STEP
tran 50n 3m 0 1u
meas tran rest find v(out) at=40n
meas tran low min v(out) from=50n to=1u
meas tran over max v(out) from=8u to=3m
meas tran at_600u find v(out) at=600u
let step_mv = (rest - low)*1e3
let peak_pct = 100*(over - rest)/(rest - low)
let at_600u_pct = 100*(at_600u - rest)/(rest - low)
print step_mv peak_pct at_600u_pct
set restv = "$&rest"

* WITHOUT IT
* The charge is removed, so OUT should stay at its rest level; what it moves is the transient's drift.
alter @iq[pulse] = [ 0 0 50n 0.1n 0.1n 0.9n 1 ]
tran 50n 3m 0 1u
meas tran quiet_600u find v(out) at=600u
meas tran quiet_3m find v(out) at=3m
let drift_600u_mv = (quiet_600u - $restv)*1e3
let drift_3m_mv = (quiet_3m - $restv)*1e3
print drift_600u_mv drift_3m_mv
.endc
.end
