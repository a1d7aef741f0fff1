Charge-sensitive amplifier: rules for the design
================================================

The CSA is not designed yet. Its circuit follows the thesis *Integrated front-end systems for charged-particle detection applying gain-boosting techniques*, Section 3.2.1: a folded cascode with a PMOS input, a regulated NMOS cascode, and a PMOS in triode as the feedback resistor across C_F. The rules below came out of the second review of the plan, and the CSA must hold them when it is built. Each was shown by a short run of the decks in ``benches/review/`` (``make review-cases``), whose figures are in ``doc/design_review.rst``.

Reset device and its gate bias
------------------------------

The reset PMOS is biased from IRST through a diode-connected replica whose source follows IN. For R_F near 30 MΩ at W/L = 0.1 the reset device runs at only tens of pA, so its V_SG is close to the input device's, and its gate must sit about one V_SG below IN.

- On SKY130, M_in, M_rst and the replica use ``sky130_fd_pr__pfet_01v8_lvt``. With ``pfet_01v8`` the gate for 30 MΩ lies below VSS at both supply ends, which no real current sink on the block can reach.
- On SG13G2, ``sg13_lv_pmos`` keeps the gate well above VSS at 1.08 V and 1.2 V, and stays the device.
- Every CSA bench measures the IRST pin and fails when it is less than 0.1 V above VSS. An ideal IRST sink in a bench can pull the pin below VSS, because only PMOS gates and a p+ drain in the n-well load it, so without this guard the rows would pass on a circuit that cannot be biased.

Detector leakage and mean signal current
----------------------------------------

IN is DC-coupled to the strip and collects holes, so the strip's leakage and the mean signal current flow into IN and must leave through the feedback path. With a fixed gate, the reset PMOS works in weak inversion and its current saturates near (kT/q)/R_F, about 0.9 nA to 1.0 nA at 30 MΩ on either kit. A larger current raises IN until M_in starves and OUT falls to the rail.

- The CSA carries up to 10 nA of leakage plus mean signal current at IN. Hits of 10 fC at 100 kHz alone average 1 nA.
- A slow current sink at IN, controlled by a feedback loop from the DC level of OUT and much slower than τ_F, carries that current, so the reset device keeps its small-signal operating point.
- The ``startup``, ``charge`` and ``noise`` benches run with that current applied as well as without it. The noise bench adds the sink's shot noise to the parallel noise term of the ENC equations.
