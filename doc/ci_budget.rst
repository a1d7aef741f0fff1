CI budget
=========

CI must end within 60 minutes on a 2-core machine, which is 120 core-minutes for the whole of ``.ci/run``. ``make test`` builds once, runs pytest, and runs each sign-off configuration once, printing its wall and CPU time. Each configuration keeps its count of ngspice runs in a comment of its ``NAME.toml``.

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
