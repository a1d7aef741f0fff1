* startup bench, OUT against its operating point 50 us after supply ramps of 10 ns to 100 us from rest and of
* 100 ns and 1 us from a charged state; a second pass
* in the same run with 10 nA into IN, where OUT must settle within 10 servo time constants after the 1 us and 100 us ramps
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
.csparam vdd_set = {vdd}

Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)
Ileak 0 in dc 0 ac 0
* step pacing for the ramps with leakage, one pulse until set
Vpace pace 0 pulse(0 1 0 300n 300n 300n 1.2u 1)

.control
* A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
* of the ramped supply, which starts at 0 V.
optran 1 1 1 0 0 0
set vddv = "$&vdd_set"

* operating point at the full supply and the sinks' compliance there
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

* RAMPS FROM REST
* ngspice starts a transient with uic from the nodesets, so ns_rest = 1 puts every guessed node at 0 V
* (csa_nodesets.spice). reset undoes every alter and option, which the ramps therefore set after it.
alterparam ns_rest = 1
reset

* Every node starts at 0 V. OUT is read 50 us after the ramp's end, where VDD must have arrived. Steps of
* at most 100 ns, because the folding node falls by 0.9 V within 0.1 us once IN reaches its level, and
* with 1 us steps ngspice stopped there on a timestep too small after a 10 us ramp at tt. Every ramp
* takes Gear integration, because with the trapezoidal rule the extracted block stopped on a timestep
* too small at IBIAS's compliance knee 3 us after a 1 us ramp at slow-cold.
option method=gear maxord=2 trtol=1
set worstv = 0
* The ramps are named by their length in ns. The transient runs 1 us past the reading, because t_read is
* printed with four digits and a 10 ns ramp's 50.01 us would otherwise fall just past its last point.
foreach ramp 10 100 1000 10000 20000 50000 100000
  let ramp_s = $ramp*1e-9
  set ramp_sv = "$&ramp_s"
  alter @vdd[pwl] = [ 0 0 $ramp_sv $vddv ]
  let t_read = ramp_s + 50e-6
  set t_readv = "$&t_read"
  let t_stop = t_read + 1e-6
  set t_stopv = "$&t_stop"
  tran 10n $t_stopv 0 100n uic
  meas tran vdd_end find v(vdd) at=$t_readv
  if abs(vdd_end - vdd_set) < 1m
  else
    echo "error: VDD is off its set level at the end of the $ramp ns ramp"
    quit 1
  end
  meas tran out_end find v(out) at=$t_readv
  meas tran ibias_end find v(ibias) at=$t_readv
  meas tran irst_end find v(irst) at=$t_readv
  let miss_mv = abs(out_end - $out0v)*1e3
  let miss_mv_r$ramp = miss_mv
  let ibias_end_pct_r$ramp = 100*min(max(ibias_end/0.1, 0), 1)
  let irst_end_pct_r$ramp = 100*min(max(irst_end/0.1, 0), 1)
  print miss_mv_r$ramp ibias_end_pct_r$ramp irst_end_pct_r$ramp
  if ibias_end_pct_r$ramp < 99 or irst_end_pct_r$ramp < 99
    echo "error: a bias sink delivers under 99 % of its current at the end of the $ramp ns ramp"
    quit 1
  end
  if miss_mv > $worstv
    set worstv = "$&miss_mv"
  end
  if $ramp = 1000
    set miss1v = "$&miss_mv"
  end
end

* RAMPS FROM A CHARGED STATE
* The supply collapses and returns while the nets still hold their operating levels, as after a brown-out:
* with ns_rest = 0 the transient starts from the first guesses. IN then starts at its level, and a ramp
* faster than the amplifier must not leave it above that.
alterparam ns_rest = 0
reset
option method=gear maxord=2 trtol=1
foreach ramp 100 1000
  let ramp_s = $ramp*1e-9
  set ramp_sv = "$&ramp_s"
  alter @vdd[pwl] = [ 0 0 $ramp_sv $vddv ]
  let t_read = ramp_s + 50e-6
  set t_readv = "$&t_read"
  let t_stop = t_read + 1e-6
  set t_stopv = "$&t_stop"
  tran 10n $t_stopv 0 100n uic
  meas tran vdd_end find v(vdd) at=$t_readv
  if abs(vdd_end - vdd_set) < 1m
  else
    echo "error: VDD is off its set level at the end of the $ramp ns ramp from a charged state"
    quit 1
  end
  meas tran out_end find v(out) at=$t_readv
  meas tran ibias_end find v(ibias) at=$t_readv
  meas tran irst_end find v(irst) at=$t_readv
  let miss_mv = abs(out_end - $out0v)*1e3
  let miss_mv_charged_r$ramp = miss_mv
  let ibias_end_pct_charged_r$ramp = 100*min(max(ibias_end/0.1, 0), 1)
  let irst_end_pct_charged_r$ramp = 100*min(max(irst_end/0.1, 0), 1)
  print miss_mv_charged_r$ramp ibias_end_pct_charged_r$ramp irst_end_pct_charged_r$ramp
  if ibias_end_pct_charged_r$ramp < 99 or irst_end_pct_charged_r$ramp < 99
    echo "error: a bias sink delivers under 99 % of its current at the end of the $ramp ns ramp from a charged state"
    quit 1
  end
  if miss_mv > $worstv
    set worstv = "$&miss_mv"
  end
end
let settled = 0
if $miss1v < 20
  let settled = 1
end
let ramp_miss_mv = $worstv
print settled ramp_miss_mv

* PASS WITH 10 nA INTO IN
alterparam ns_rest = 0
reset
* The operating point is reached by sweeping the leakage up from 0, which converges at every step.
dc ileak 0 10n 1n
let vdd_op_leak = v(vdd)[10]
print vdd_op_leak
if abs(vdd_op_leak - vdd_set) < 1m
else
  echo "error: VDD is off its set level at the operating point with leakage"
  quit 1
end
let out0_leak = v(out)[10]
let ibias_pct_leak = 100*min(max(v(ibias)[10]/0.1, 0), 1)
let irst_pct_leak = 100*min(max(v(irst)[10]/0.1, 0), 1)
print out0_leak ibias_pct_leak irst_pct_leak
if ibias_pct_leak < 99 or irst_pct_leak < 99
  echo "error: a bias sink delivers under 99 % of its current at the operating point with leakage"
  quit 1
end
set out0v = "$&out0_leak"

* the sweep's last point as the first guess of the AC run
.include benches/sg13g2/csa_nodesets_update.spice
alter ileak dc = 10n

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
set servo_tauv = "$&servo_tau_us_leak"
alter @ileak[acmag] = 0

* Ramps with the leakage flowing; every node starts at 0 V, C_s too, so the sink starts off. These run
* for ten servo time constants, about 8 ms. Steps over 300 ns stop on a timestep too small at S a few us
* after a 1 us ramp at tt, while SX charges C_s, and 300 ns over the whole pass took 26,000 steps. The
* edges of Vpace, every 300 ns until 100 us after the ramp's end, hold the steps there, and the quiet
* tail takes steps of up to 2 us. With the trapezoidal rule, 300 ns stopped at ff.
alterparam ns_rest = 1
reset
option method=gear maxord=2 trtol=1
alter ileak dc = 10n
set settled_leakv = 1
foreach ramp 1 100
  let ramp_s = $ramp*1e-6
  set ramp_sv = "$&ramp_s"
  alter @vdd[pwl] = [ 0 0 $ramp_sv $vddv ]
  let t_read = $ramp*1e-6 + 10*$servo_tauv*1e-6
  set t_readv = "$&t_read"
  let pace_count = ceil(($ramp + 100)/1.2)
  set pace_countv = "$&pace_count"
  alter @vpace[pulse] = [ 0 1 0 300n 300n 300n 1.2u $pace_countv ]
  tran 10n $t_readv 0 2u uic
  meas tran vdd_end_leak find v(vdd) at=$t_readv
  if abs(vdd_end_leak - vdd_set) < 1m
  else
    echo "error: VDD is off its set level at the end of the $ramp ns ramp"
    quit 1
  end
  meas tran out_end_leak find v(out) at=$t_readv
  meas tran ibias_end_leak find v(ibias) at=$t_readv
  meas tran irst_end_leak find v(irst) at=$t_readv
  let miss_mv_leak_r$ramp = abs(out_end_leak - $out0v)*1e3
  let ibias_end_pct_leak_r$ramp = 100*min(max(ibias_end_leak/0.1, 0), 1)
  let irst_end_pct_leak_r$ramp = 100*min(max(irst_end_leak/0.1, 0), 1)
  print miss_mv_leak_r$ramp ibias_end_pct_leak_r$ramp irst_end_pct_leak_r$ramp
  if ibias_end_pct_leak_r$ramp < 99 or irst_end_pct_leak_r$ramp < 99
    echo "error: a bias sink delivers under 99 % of its current at the end of the $ramp us ramp with leakage"
    quit 1
  end
  if miss_mv_leak_r$ramp < 20
  else
    set settled_leakv = 0
  end
end
let settled_leak = $settled_leakv
print settled_leak
.endc
.end
