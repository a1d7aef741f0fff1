CI budget
=========

CI must end within 60 minutes on a 2-core machine, which is 120 core-minutes for the whole of ``.ci/run``. ``make test`` builds once, runs pytest, and runs each sign-off configuration once, printing its wall and CPU time. Each configuration keeps its count of ngspice runs in a comment of its ``NAME.toml``.

The figures below are from ``.ci/run`` on a fresh clone of commit b0254a4 with an empty HOME, pinned to cores 0 and 1 with ``taskset -c 0,1`` while nothing else ran on the machine.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - wall
     - CPU (user + system)
   * - all of ``.ci/run``
     - pytest (784 tests), ``make check-layout``, ``make pcell-lvs`` (41 pairs), both sign-off configurations
     - 812 s
     - 1426 s (23.8 core-minutes of 120)
   * - ``signoff run signoff/csa-sg13g2.toml``
     - 185 ngspice runs on the extracted netlist, DRC, LVS, extraction, three faults
     - 441 s
     - 867 s (14.4 core-minutes of 30)
   * - ``signoff run signoff/primitives-sg13g2.toml``
     - 19 cells, 46 ngspice runs, two faults
     - 35 s
     - 65 s
   * - ``make pcell-lvs``
     - 41 device sizes against their PCells
     - 167 s
     - 320 s

At commit 505b733, where the noise and servo benches reach their operating point with leakage by a sweep and the Tian deck has KLU as its second solver, ``.ci/run`` on a fresh clone with an empty HOME, pinned to cores 0 and 1 with nothing else running, passed in 773 s wall and 1335 s of CPU (22.2 core-minutes of 120), with 830 tests. The CSA's sign-off took 392 s wall and 768 s of CPU (12.8 core-minutes of 30), the primitives' 38 s and 67 s, and ``make pcell-lvs`` 167 s and 318 s. No CSA run of the sign-off needed the second solver.

At commit 91d094d the CSA's configuration holds 189 ngspice runs on the extracted netlist, with the recovery bench at tt, ss and ff (an overload, a dip and two leakage steps of ten servo time constants each, about 26 ms of simulated time at ss), ``charge_leak`` at the fast-hot crossing, and four more start-up ramps. ``.ci/run`` on a fresh clone with an empty HOME, pinned to cores 0 and 1 with nothing else running, passed in 935 s wall and 1646 s of CPU (27.4 core-minutes of 120), with 849 tests. The CSA's sign-off took 519 s wall and 1025 s of CPU (17.1 core-minutes of 30) and ends SIGNOFF OPEN, because five of its rows stand on ``signoff/pending``. The primitives' sign-off took 43 s and 77 s, and ``make pcell-lvs`` 178 s and 344 s.

The same configuration at main 6798338, on a fresh clone pinned to cores 0 and 1 while experiments of this change ran on the other six cores, took 1379 s wall and 2743 s of CPU, 45.7 core-minutes. The run folders' times, summed by bench, are below for both runs. A run is single-threaded and the two workers of each sign-off had a core each, so a folder's wall time stands for its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - 6798338, s
     - b0254a4, s
   * - ``charge``
     - 83
     - 846.6
     - 249.1
   * - ``loop``
     - 83
     - 669.6
     - 180.8
   * - ``startup``
     - 3
     - 614.2
     - 218.1
   * - ``noise``
     - 3
     - 321.6
     - 56.6
   * - ``linearity``
     - 3
     - 109.4
     - 59.6
   * - ``charge_leak``
     - 3
     - 76.2
     - 48.5
   * - ``loop_leak``
     - 3
     - 50.1
     - 16.8
   * - ``supply``, ``servo``
     - 4
     - 13.8
     - 7.1
   * - all
     - 185
     - 2701.5
     - 836.6

First guesses of the operating points
-------------------------------------

Most of a loop or charge run was its operating points: four in a charge run, three in a loop run, each through gmin stepping, about 1500 Newton iterations and 2 s at tt on the extracted block. With a nodeset near its level on each of the 56 nets that the extracted block names, the same operating point converges directly in about 27 iterations and 0.1 s. ``make nodesets`` writes those guesses, ``benches/sg13g2/csa_nodesets.spice``, from the schematic's operating point at tt at 1.2 V and 1.08 V. A net that moves with VDD by more than half a volt a volt is written from VDD, which carries the guesses to ss, ff and the low supply. The 40 cascode middles and the filter's inner nodes, which extraction leaves unnamed, start without a guess. The configuration includes the file in every header. A test regenerates it and fails when the committed file differs, and another holds the operating point with and without the guesses within 0.1 mV at ``reltol`` 1e-5.

Three hazards came with it, each with its test or run:

- ngspice starts a transient with ``uic`` from the nodesets. The start-up bench's ramps therefore set ``ns_rest`` to 1, which puts every guessed node at 0 V (``tests/cases/test_nodesets.py``). The deck's own nodesets had started S, BN and BNF charged in every ramp before commit b0254a4.
- A direct operating point with 10 nA from guesses stops up to ``reltol`` times the level of IN off the servo's balance, because the servo's integrator leaves Newton slow along S. At ff it read a drop across the reset of 0.0006 mV where tighter tolerances agree on 0.633 mV, and ``undershoot_leak`` read 0.93 % instead of 2.12 %. The decks whose figures rest on that balance (``charge_leak``, ``startup``) reach it by a sweep of the leakage and take the sweep's last point as the guess of every later analysis (``benches/sg13g2/csa_nodesets_update.spice``). On the 23 of 40 samples at tt and 1.08 V where ``reltol`` 1e-5 converges, the sweep at the default tolerance reads the same drop within 0.014 mV, and within 0.046 mV with 10 nA. The command benches reach their operating point with leakage once through gmin stepping and carry it to the rest of the pass. The loop bench's split netlist has no operating point at exactly 8 nA at ss, so its sweep stopped there.
- ``reset``, which makes new guesses take effect, undoes every ``alter`` and ``option``, so each bench sets its own after it.

Two transients also lost time they did not need. The noise bench's charge transients took steps of at most 0.5 ns over 1.2 µs for a shaper that peaks at 200 ns. At 5 ns every figure of the tt run moved by under 0.033 % and the run fell from 65 s to 15 s. The start-up passes with leakage run for ten servo time constants at steps of at most 300 ns, 26,000 steps each. Longer steps stop on a timestep too small at S a few µs after the ramp at tt, while SX charges C_s. A pulse source with edges every 300 ns now holds the steps short until 100 µs after the ramp, and the quiet tail takes steps of up to 2 µs. At tt, ss, ff and the fast-hot crossing OUT's miss stays between 0.02 mV and 0.33 mV against 20 mV.

Every row of the b0254a4 sign-off agrees with the 6798338 one within 0.12 e⁻ of ENC, 0.02 e⁻/pF of its slope, 0.003 dB, 0.003 % of charge gain and 0.003 ns, at every corner and sample, except three. ``startup_ramps`` moved by up to 0.4 mV, with the ramps now from rest. ``servo_time_constant`` moved by 0.17 at ss. ``undershoot_leak`` at ss read 3.61 % and reads 4.45 %. In both runs its maximum lies at the end of the 600 µs window, and the figure there moves by 0.77 mV between steps of 200 ns and 1 µs, against a bound of 0.89 mV. Without any charge the same transient drifts by about as much as the row's bound, at tt as well, so the row is not resolved, and it stands on ``signoff/pending`` (``doc/csa.rst``, Leakage servo).

Earlier runs
------------

Since the CSA was laid out, every CSA bench runs on the extracted netlist, with 250 devices and 364 wiring capacitors against the schematic's 45 devices. The figures below come from separate runs, each named in the table. Each was pinned to two cores with ``taskset -c 0,1`` while other jobs ran on the machine's other cores.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - wall
     - CPU (user + system)
   * - ``signoff run signoff/csa-sg13g2.toml``, commit b4e02f7, fresh clone
     - 184 ngspice runs on the extracted netlist (loop 83, charge 83, loop_leak 3, charge_leak 3, supply 3, startup 3, linearity 3, noise 3), DRC, LVS, extraction, two fault copies
     - 1874 s
     - 3681 s
   * - ``.ci/run``, commit 4828522, fresh clone, empty HOME, pinned to cores 0 and 1 while other runs used the other six
     - all of ``make test``: pytest (635 tests), ``make check-layout``, ``make pcell-lvs`` (38 pairs), both sign-off configurations
     - 5310 s
     - 10305 s
   * - ``signoff run signoff/csa-sg13g2.toml`` inside that ``.ci/run``
     - 185 ngspice runs on the extracted netlist (loop 83, charge 83, loop_leak 3, charge_leak 3, supply 3, startup 3, linearity 3, noise 3, servo 1), DRC, LVS, extraction, two fault copies
     - 4803 s
     - 9498 s
   * - ``signoff run signoff/primitives-sg13g2.toml`` inside that ``.ci/run``
     - 19 cells, 46 ngspice runs, two faults
     - 73 s
     - 133 s
   * - ``signoff run signoff/csa-sg13g2.toml``, commit d9297dc, in the working tree, on the machine's eight cores
     - 185 ngspice runs on the extracted netlist (loop 83, charge 83, loop_leak 3, charge_leak 3, supply 3, startup 3 with five ramps and two passes with leakage each, linearity 3, noise 3, servo 1), DRC, LVS, extraction, two fault copies
     - 979 s
     - 7016 s
   * - ``make pcell-lvs``, commit 32c91a6
     - 37 device sizes against their PCells, the CSA's included
     - 138 s
     - 253 s

pytest, ``make check-layout`` and the primitives' sign-off took under 5 core-minutes together in ``.ci/run`` at da82291. At b4e02f7 the CSA's sign-off took about 61 core-minutes, so all of ``.ci/run`` should have taken about 70 of the 120. The extracted block made each charge run about 15 times slower at first. Two changes brought it back. The passes with 10 nA of leakage moved to benches of their own, ``loop_leak`` and ``charge_leak``, so the 80 mismatch samples no longer carry them. The transients take steps of at most 1 ns instead of 0.1 ns, which at tt moves the gain error by under 0.01 % and the rise by under 0.2 %. The charge bench was still the largest part, at about 30 s of CPU for each of its 83 runs.

At commit 4828522 the servo's long devices became stacks of 0.3/10 µm devices, 30 more PSP instances, and ``.ci/run`` on two cores took 5310 s, over the 3600 s of the budget. The CSA's sign-off alone took 157 core-minutes against 30. Part of that is the machine: the same tt charge deck of the extracted block took 71 s of CPU before the stacks and 93 s after, run side by side on one core each during that run, against about 30 s a run at b4e02f7. The overrun stands on ``signoff/pending`` as ``misses:csa-sg13g2-ci-budget``.

At commit d9297dc the CSA's sign-off took 117 core-minutes on eight cores, against 157 at 4828522 on two. The charge benches no longer carry a second copy of the block, which halves the devices of their 86 runs. Each start-up run now holds five ramps without leakage and two passes with leakage of ten servo time constants each, up to 11.5 ms of simulated time at ss, and the passes take steps of up to 300 ns with Gear integration where 100 ns had been needed with the trapezoidal rule. ``.ci/run`` at commit 4c2f7ef on a fresh clone with an empty HOME, on all eight cores, passed in 1459 s, with the CSA's sign-off at 895.8 s wall and 6468 s of CPU (108 core-minutes). It was not pinned to two cores. The CSA stays over its 30 core-minutes, and the overrun stands on ``signoff/pending`` as ``misses:csa-sg13g2-ci-budget``.

Charge step after the operating point
-------------------------------------

Up to commit 1b3f74f the charge, ``charge_leak`` and linearity decks ran ``tran 1n 2.6u 1.9u`` with the 10 fC step at 2 µs. Every transient starts at the converged operating point, so the first 2 µs of each of the 83 charge runs measured nothing. At commit 526056c the step comes 50 ns into a transient of 350 ns, still with steps of at most 1 ns, and is read at its peak as before. In the d9297dc sign-off the peak came at most 92 ns after the charge over all 83 charge runs, and 103 ns after the 40 fC charge of the linearity bench, so the 300 ns after the step hold it with room. The peak is read at the same time after the step as before, so the droop through τ_F at the reading is unchanged. Each deck now fails when OUT has not turned back from its minimum by the end of the transient, because a minimum at the last point is no peak. On the redrawn block the 40 fC step of the linearity bench at ss had turned back by only 0.07 mV at 350 ns, under 0.1 % of its 71 mV, so that deck's transients run to 600 ns since commit bb96f03. The undershoot transient of ``charge_leak`` keeps its 600 µs after the step.

Both decks of each bench were run at tt on the extracted netlist with ``/usr/bin/time signoff sim signoff/csa-sg13g2.toml BENCH --corner tt --samples 0``, the old ones at 1b3f74f and the new ones at 526056c, whose layouts are the same. The runs went one at a time, old and new in turn, twice, while other jobs loaded the machine, so the CPU times of the two passes differ by up to a fifth.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - 1b3f74f
     - 526056c
   * - ``charge``
     - ``gain_error_pct``
     - −0.69873 %
     - −0.69873 %
   * -
     - ``rise_ns``
     - 16.155 ns
     - 16.153 ns
   * -
     - CPU (user + system), two passes
     - 31.2 s, 39.3 s
     - 19.5 s, 22.2 s
   * - ``charge_leak``
     - ``gain_error_pct_leak``
     - −0.63832 %
     - −0.63832 %
   * -
     - ``rise_ns_leak``
     - 16.168 ns
     - 16.166 ns
   * -
     - ``undershoot_pct_leak``
     - 3.040 %
     - 3.042 %
   * -
     - CPU (user + system), two passes
     - 68.9 s, 81.6 s
     - 57.9 s, 62.9 s
   * - ``linearity``
     - ``error_pct``
     - 0.01683 %
     - 0.01670 %
   * -
     - step at 10 fC
     - 19.609 mV
     - 19.609 mV
   * -
     - CPU (user + system), two passes
     - 142.8 s, 162.8 s
     - 49.0 s, 57.5 s

The gain errors agree to five digits and the rises within 0.003 ns. The seven linearity steps agree within 0.1 µV, and OUT's level before the step sits 0.3 µV higher 40 ns into the transient than 2 µs into it. A charge run now spends most of its time in four operating points, one for ``op``, one for each AC run of C_F and one for the transient, each about 3 s to 4 s at tt (ngspice's ``rusage`` in a copy of the tt run's deck at 526056c). Over 83 charge runs and three linearity runs the earlier step should save about 20 to 30 core-minutes of the CSA's sign-off, which the next full run will show.

Redrawn block
-------------

The block drawn from the library's primitives (commit 12b161e) extracts to the same device count as before, one instance a finger, and the shared cascode's 40 middle nodes. Its sign-off (``signoff run signoff/csa-sg13g2.toml`` in the working tree, on the machine's eight cores while two other jobs used up to six of them) took 1320 s wall and 8514 s of user CPU, 142 core-minutes, before the charge decks' earlier step. The run folders' times, summed by bench, were charge 3637 s (83 runs), startup 2197 s, loop 1749 s, noise 1096 s, linearity 616 s, charge_leak 278 s and loop_leak 107 s. These are wall times of single-threaded runs on a loaded machine, so they overstate each run's CPU by about a seventh.

The operating points take most of a loop or charge run: 4401 Newton iterations in the three operating points of one loop run at tt, of which the two AC sweeps themselves take 0.5 s of 11.9 s. Direct Newton converges in 5 iterations once every net of the block, the series stacks' inner nodes included, has a nodeset near its level. Branch ``bench-speed`` (commits 48ff52f, 706191f, 31c72a0 and 57d1532) holds a generator of those nodesets, larger step caps in the start-up bench and 5 ns steps in the noise bench's charge transients. Measured alone at tt on the extracted netlist of commit 1b3f74f, it brings loop from 20.4 s to 9.1 s, noise from 186.8 s to 29.1 s and startup from 376.4 s to 56.8 s a run. It is not merged yet, because its nodesets must be generated again for the redrawn block, whose schematic has nets that the old one lacks (Y1 to Y40), and a nodeset expression on a net that the extracted netlist lacks stops ngspice. That branch is not in this repository. The first guesses of commit 42c3a43 take its place on the nets that extraction names, above.
