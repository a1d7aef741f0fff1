CI budget
=========

CI must end within 60 minutes on a 2-core machine, which is 120 core-minutes for the whole of ``.ci/run``. ``make test`` builds once, runs pytest, and runs each sign-off configuration once, printing its wall and CPU time. Each configuration keeps its count of ngspice runs in a comment of its ``NAME.toml``.

The figures below come from ``.ci/run`` on a fresh clone of main, pinned to two cores and with an empty HOME::

    HOME=$(mktemp -d) /usr/bin/time taskset -c 0,1 bash .ci/run

.. list-table::
   :header-rows: 1

   * - part
     - ngspice runs
     - wall
     - CPU (user + system)
   * - ``signoff run signoff/primitives-sg13g2.toml``
     - 0
     - 18.1 s
     - 27.3 s
   * - whole ``.ci/run`` (set-up of ``.venv``, build, pytest, sign-off)
     - 0
     - 38.6 s
     - 47.4 s

A second run of the same command, on the final commit of the same day, took 54.4 s wall and 67.0 s of CPU, 22.4 s wall of it in the sign-off, so the figures move by about a third with the machine's load. The whole run uses under 1.2 core-minutes of the 120. The CSA configurations, with about 180 ngspice runs each, will take most of the budget, and this table grows with them.
