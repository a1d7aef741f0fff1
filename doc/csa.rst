Charge-sensitive amplifier
==========================

The CSA follows the thesis *Integrated front-end systems for charged-particle detection applying gain-boosting techniques*, Section 3.2.1 and Figure 3.2: a single-ended folded cascode with a PMOS input, an NMOS cascode regulated by a common-source auxiliary amplifier (Figure 3.2(b)), a plain PMOS cascode load, and a PMOS in triode as the feedback resistor across C_F. On SG13G2 ``src/wheelwright_cells/blocks/csa.py`` writes the schematic, ``cells/sg13g2/csa.spice``, and draws the layout from the same primitives, so the schematic's diffusion areas are the drawn ones.

Circuit on SG13G2
-----------------

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size (fingers × W/L)
     - current at tt
   * - MIN
     - input, ``sg13_lv_pmos``, gate on IN, drain on the folding node X
     - 20 × 10/0.5 µm
     - 210 µA
   * - SINK
     - folding current sink, gate on BNF
     - 45 × 6/2 µm
     - 236 µA
   * - CASN
     - NMOS cascode from X to OUT
     - 4 × 5/0.5 µm
     - 24.5 µA
   * - AUX, AUXL
     - auxiliary amplifier, gate on X, output on CASN's gate
     - 1 × 3/1 µm, 8 × 8/1 µm
     - 5 µA
   * - SRCP, CASP
     - PMOS cascode load
     - 40 × 8/1 µm each
     - 24.5 µA
   * - RST
     - reset, in triode between IN and OUT, gate on IRST
     - 1 × 2/10 µm
     - none
   * - REP
     - diode replica of the reset, carries IRST from node R
     - 1 × 10/1 µm
     - 25 nA
   * - MINR, RSINK
     - copy of MIN at its current density, which sets R at IN's DC level
     - 1 × 4.1/0.5 µm, 1 × 4.5/2 µm
     - 4.5 µA
   * - BP, BPN, BN, BP2N, BP2
     - bias from IBIAS, and the PMOS cascode's gate
     - 16 × 8/1, 16 × 8/1, 2 × 6/2, 1 × 2.5/2, 1 × 1/1 µm
     - 10, 10, 10, 2, 2 µA
   * - RBN1 to RBN20, CBN1 to CBN59
     - low-pass filter of SINK's gate (BN to BNF): ``rhigh``, and ``cap_cmim`` units to VSS in the block's MIM array
     - 20 segments of 0.5 × 15 µm (1 MΩ), 59 units of 6.4 µm (3.7 pF)
     -
   * - SU, CW, WD
     - power-on bypass of that filter
     - 1 × 2/0.5 µm, 8 × 10/10 µm, 1 × 0.5/10 µm
     - 80 nA in WD
   * - CF1 to CF8, CINJ1
     - C_F and C_inj, ``cap_cmim`` units of 6.4 µm, top plates on IN
     - 8 and 1 units
     -

The block draws 266 µA at tt, 264 µA at ss and 271 µA at ff (``make sizing``), against 350 µA. IRST is 25 nA nominal. MIN is sized by gm/ID: 20 fingers put it at gm/ID 14.2 at 200 µA (``design/sizing.py``). OUT rests at IN's level, so SRCP and CASP share V_SG(MIN), and R12 asks for 2(V_DS,sat + 50 mV) of it at every condition. With 27 fingers V_SG(MIN) was 354 mV at the fast-hot crossing against 363 mV. With 20 fingers it is 376 mV, 14 mV over, and the gate capacitance falls from 0.79 pF to 0.6 pF, further below the noise optimum of C_det/3. MINR shrinks with MIN so that R keeps MIN's current density. Every PMOS finger is at most 10 µm wide, the top of the models' width range (``sg13g2_moslv_parm.lib``), so the loads and the bias mirror have 8 µm fingers.

The folding node sits at V_GS of AUX, 0.25 V to 0.39 V over the corners and crossings. IN sits 17 mV lower since MIN was narrowed, so at slow-cold CASN has 60 mV of margin at rest and leaves saturation 13 mV before the bottom of the 40 fC swing (``doc/csa_sizing.rst``). A wider AUX lowers the folding node, but two fingers already take SINK under 50 mV at fast-hot, so AUX stays at one finger and the 40 fC end of the range is the one to watch at slow-cold. The DC-shifted auxiliary amplifier was tried with a shift of I·R on ``rhigh``, but the resistor's temperature coefficient of −2300 ppm/K moved the folding node the wrong way, to 0.38 V cold and 0.17 V hot, so the plain amplifier stays.

The reset's replica must not take its source from OUT. With the source on OUT, the reset gate follows OUT, so during start-up, while IN is low and OUT high, the reset device carries about 1 nA and IN cannot charge. Node R, a diode copy of MIN at its current density, sits at IN's DC level from power-up on, so the reset gate stays low while IN charges and the reset device carries 0.66 µA to 2.9 µA (``make sizing``). The same change keeps the replica off OUT, which the loop probe's split between amplifier and feedback needs. With the replica on OUT, the broken loop moves the reset's gate against its channel, and the probe reads the loop gain 36 dB low.

The bias chain was the largest noise source. The IBIAS diode, its PMOS copy and the BN diode reach SINK multiplied by the mirror ratio of 22.5, which gave about 1880 e⁻ of a total of 1909 e⁻ at tt in the noise bench. SINK's gate is therefore held behind a low-pass filter of 1 MΩ and 3.8 pF (τ about 3.8 µs), which brought the ENC to 426 e⁻ to 507 e⁻ over the corners. The resistor's own noise at the shaper's band falls as √R/τ, so the filter takes a large capacitor and a modest resistor. The capacitor is a MIM to VSS, because a MOS capacitor either sits in depletion at 0.3 V or, with its channel on VDD, couples the supply's ramp onto the sink's gate at power-up.

The filter alone breaks start-up. The sink comes up a few microseconds late, the reset charges IN past its operating point meanwhile, and IN then discharges only through the reset's weak-inversion current of about 1 nA. So a power-on bypass joins BNF to BN during start-up: the supply's ramp couples W high through CW, SU conducts until WD has drained W through about 15 µs, and from then on the filter works. At the operating point W sits at 0.1 mV, and SU is off.

The sizing misses two of its own limits, which stand on ``signoff/pending``:

- R_F is 16.6 MΩ to 51.2 MΩ over the corners at one IRST, against 20 MΩ to 50 MΩ, because a reset device in weak inversion scales with kT/q and with the few millivolts between IN and R.
- SRCP has 47 mV at slow-cold and CASP 38 mV at fast-hot, against 50 mV, because the cascode's bias does not share the room that V_SG(MIN) leaves between the two devices evenly over temperature. The room itself meets R12 at every condition.

Layout on SG13G2
----------------

``CSA.draw()`` places every device as its own ``Mos`` in a guard ring on its body net, the bias filter's ``rhigh`` in a substrate ring, and C_F, C_inj, C_s and the filter's capacitor as groups of one ``MimArray`` with its ring of dummies. The helpers are in ``blocks/floorplan.py``. The block is 353 × 249 µm.

- The parts sit in four bands. Each band has a row under a routing channel and a row over it. The first band holds the signal path (MIN, RST, SX, SA, SB, SK, CASN, AUX and SINK under the channel, the PMOS load and the bias mirror over it), the second the bias chain, the filter's resistor and the power-on bypass, and the third and fourth the servo's long devices.
- The MIM array sits over the first channel, at the right, so its pins drop straight into it.
- Stubs from a row under a channel rise on Metal3, and stubs from the row over it drop on Metal5, so the two rows never share a layer. Buses run on Metal4, one track per net. A net in more than one channel rises on Metal3 in the strip at the left edge.
- The ports are Metal1 pads on that strip, at their buses in the first channel, with MIN the first part beside IN's pad.
- IN takes the lowest track of the first channel and OUT the highest, with the rails and bias nets between them.
- Only VSS taps the substrate. CW's n-well ring is on W, its body.

The first extraction showed that OUT must stay away from BNF, the sink's filtered gate. C_F's bottom-plate straps ran beside the filter capacitor's top-plate straps, 6.8 fF from OUT to BNF. A step on OUT then moves BNF by C/3.7 pF, SINK's 3.6 mS turns that into a current, and M_in takes it back from the detector's charge. The charge bench at tt read −2.01 % instead of about −0.6 %, and removing OUT's wiring capacitors from the extracted netlist restored the schematic's step. ``MimArray`` now takes an inward order, and the CSA's array places C_inj, C_F, C_s and the filter's units from the centre outwards. It also lists the groups so that C_F's bottom strap lies next to a VSS strap. OUT to BNF fell to 0.75 fF, and the step at tt to within 0.25 % of the schematic's step scaled by the extracted C_F.

Results
-------

``signoff run signoff/csa-sg13g2.toml`` at commit 4828522, with the servo's long devices as stacks of in-range devices, signs the layout off in DRC, LVS, extraction, LEF and the rebuilt views, and holds the extracted netlist to every row at tt, ss and ff and over 40 mismatch samples at 1.08 V at tt and at ss. Both faults, ``rgc_input_open`` and ``cf_short``, are caught. The table gives the worst value over the corners, or over the 80 samples for the low-voltage rows, from that run, beside the run of commit b4e02f7, whose servo had single 0.3/40 µm devices outside the models' length range.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst, extracted, 4828522
     - worst, extracted, b4e02f7
   * - ``open_loop_gain``, with 10 nA
     - at least 66 dB
     - 78.7 dB (ss), 78.3 dB
     - 79.2 dB (ss), 78.3 dB
   * - ``phase_margin``, with 10 nA
     - at least 50°
     - 83.9° (ss), 83.9°
     - 83.9° (ss), 83.9°
   * - ``lv_open_loop_gain``, ``lv_phase_margin``
     - 66 dB, 50°
     - 78.5 dB, 83.7°
     - 79.0 dB, 83.8°
   * - ``supply_current``
     - at most 350 µA
     - 271.0 µA (ff)
     - 271.0 µA (ff)
   * - ``charge_gain``, with 10 nA
     - ±3 %
     - −1.33 % (ff), −1.27 % (ff)
     - −1.33 % (ff), −1.28 % (ff)
   * - ``lv_charge_gain``
     - ±3 %
     - −0.98 %
     - −1.57 %
   * - ``rise_time``, with 10 nA
     - at most 40 ns
     - 16.9 ns (ss), 16.9 ns (ss)
     - 16.9 ns (ss), 16.9 ns (ss)
   * - ``undershoot_leak``
     - at most 5 %
     - 3.13 % (ss)
     - 4.68 % (ss)
   * - ``servo_time_constant``
     - at least 20
     - 31.3 (ss)
     - 24.6 (ss)
   * - ``enc``, with 10 nA
     - at most 900 e⁻
     - 542 e⁻ (ss), 564 e⁻
     - 542 e⁻ (ss), 565 e⁻
   * - ``enc_model``, with 10 nA
     - 0.5 to 2
     - 0.558 (ff), 0.646
     - 0.558 (ff), 0.644
   * - ``enc_rise_hand``
     - 0.7 to 1.3
     - 0.880 (ff)
     - 0.898 (ss)
   * - ``startup``, with 10 nA
     - 1
     - 1, 1
     - 1, 1
   * - ``linearity`` (stretch)
     - at most 1 %
     - 0.016 % (ff)
     - 0.015 % (ss)
   * - ``enc_slope`` (stretch)
     - at most 122 e⁻/pF
     - 80 e⁻/pF (ss)
     - 80 e⁻/pF (ss)

The ``charge_leak`` figures of b4e02f7 come from ``signoff sim signoff/csa-sg13g2.toml charge_leak`` after that run, because in the run itself the operating point with 10 nA at ff fell back to ngspice's transient operating point. The deck has since set S as a first guess (``.nodeset``), now 0.3 V, and at 4828522 every ``charge_leak`` run converged directly. The stacks move the undershoot and the servo's time constant the right way, because the in-range NMOS stack carries less current at a given gate voltage than the extrapolated long device did.

One charge run of 4828522 did not converge directly: at tt, 1.08 V, sample 20 gmin and source stepping failed, and ngspice's transient fallback left OUT 21 mV above IN with the servo unsettled. The row read −0.67 % there. A copy of that run with ``gminsteps=100`` stopped elsewhere and read +3.18 %, so the figure of that sample rests on where the fallback stops. It stands on ``signoff/pending`` as ``misses:csa-charge-transient-op`` until every operating point is reached by a sweep or a first guess (R18).

The same run at tt against the schematic run of commit 32c91a6, the same circuit before its layout:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - loop gain
     - 81.7 dB
     - 81.8 dB
   * - phase margin
     - 85.3°
     - 84.7°
   * - unity-gain frequency
     - 21.6 MHz
     - 19.8 MHz
   * - ENC at 5 pF
     - 502 e⁻
     - 496 e⁻
   * - C_F in the charge bench
     - 498.2 fF
     - 506.3 fF

The extracted netlist holds 8.20 fF between IN and OUT. The schematic's C_F plus that coupling is 506.45 fF, and the charge bench reads 506.26 fF on the extracted block, 0.04 % under it.

In the schematic run of commit f02a719, before the servo and the resize, the noise bench read 466 e⁻ at tt. Equations (2.33) to (2.36) of the thesis, Section 2.7, give 279 e⁻ from M_in (231 e⁻), the sink (148 e⁻) and the reset (49 e⁻), against 261 e⁻, 164 e⁻ and 71 e⁻ for the same devices in ``.noise``. The model leaves out the induced gate noise, the reset device's thermal-noise factor of the kit's PMOS, and every other device, which together give 343 e⁻, mostly from the bias filter's resistor and the rest of the bias chain. Its ratio to ``.noise`` is 0.55 to 0.64 over the corners.

In that run the loop crossed 0 dB at 21 MHz to 25 MHz. At tt the Tian probe read 80.98 dB and 84.4°, Middlebrook's double injection at the same break 80.98 dB and 84.4°, and the open loop with a DC-preserving break 81.02 dB (``tests/cases/test_loop.py``). The in-situ C_F at tt is 498.1 fF, 0.3 % under the hand calculation of 499.7 fF for eight 6.4 µm units. Before the bias filter the charge gain sat about 1 % high against it in every run, and with the filter it sits 0.4 % to 0.9 % low. Neither offset is explained yet.

Outside CI, ``signoff sim signoff/csa-sg13g2.toml loop`` and the same for ``startup`` ran at the two crossings at the low supply, with ``--corner ss --at temp=-40 --at vdd=1.08`` and ``--corner ff --at temp=85 --at vdd=1.08``, after MIN went to 20 fingers:

.. list-table::
   :header-rows: 1

   * - crossing
     - schematic
     - extracted
   * - fast-hot loop, without and with 10 nA
     - 79.8 dB, 85.4°; 79.4 dB
     - 80.6 dB, 84.9°, 16.3 MHz; 79.4 dB
   * - slow-cold start-up, without and with 10 nA
     - settled, OUT 0.64 mV and 0.43 mV from its operating point, IRST pin at 0.13 V
     - no figure: the operating point with 10 nA does not converge

On the extracted netlist at slow-cold, gmin and source stepping fail on the operating point with 10 nA, and ngspice's transient operating point lands on the state in which both bias sinks carry nothing. The bench then fails on the sinks' compliance. The first guess for S that mends ``charge_leak`` at ff does not help here, with or without reading the circuit again before the pass. This stands on ``signoff/pending`` as ``misses:csa-startup-slow-cold-extracted``.

Rules for the design
--------------------

The rules below came out of the second review of the plan, and the CSA holds them. Each was shown by a short run of the decks in ``benches/review/`` (``make review-cases``), whose figures are in ``doc/design_review.rst``.

Reset device and its gate bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset PMOS is biased from IRST through a diode-connected replica whose source follows IN. For R_F near 30 MΩ at W/L = 0.1 the reset device runs at only tens of pA, so its V_SG is close to the input device's, and its gate must sit about one V_SG below IN.

- On SKY130, M_in, M_rst and the replica use ``sky130_fd_pr__pfet_01v8_lvt``. With ``pfet_01v8`` the gate for 30 MΩ lies below VSS at both supply ends, which no real current sink on the block can reach.
- On SG13G2, ``sg13_lv_pmos`` keeps the gate well above VSS at 1.08 V and 1.2 V, and stays the device.
- Every CSA bench measures the IRST pin and fails when it is less than 0.1 V above VSS. An ideal IRST sink in a bench can pull the pin below VSS, because only PMOS gates and a p+ drain in the n-well load it, so without this guard the rows would pass on a circuit that cannot be biased.

Detector leakage and mean signal current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

IN is DC-coupled to the strip and collects holes, so the strip's leakage and the mean signal current flow into IN and must leave through the feedback path. With a fixed gate, the reset PMOS works in weak inversion and its current saturates near (kT/q)/R_F, about 0.9 nA to 1.0 nA at 30 MΩ on either kit. A larger current raises IN until M_in starves and OUT falls to the rail.

- The CSA carries up to 10 nA of leakage plus mean signal current at IN. Hits of 10 fC at 100 kHz alone average 1 nA.
- A slow current sink at IN, controlled by a feedback loop from the DC level of OUT and much slower than τ_F, carries that current, so the reset device keeps its small-signal operating point.
- The ``startup``, ``charge`` and ``noise`` benches run with that current applied as well as without it. The noise bench adds the sink's shot noise to the parallel noise term of the ENC equations.

Leakage servo
~~~~~~~~~~~~~

The sink SK runs from IN to VSS and is four 0.3/10 µm NMOS in series. Its gate S is the output of a PMOS-input transconductor (SA with its gate on IN, SB on OUT, both 2/2 µm) whose NMOS mirror load is two stacks of sixteen 0.3/10 µm devices, and S integrates on C_s, 128 units of the block's MIM array (about 8 pF) to VSS. The tail ST, four 0.3/10 µm PMOS in series, is mirrored through TD from TN on BN and carries about 0.1 nA at tt (63 pA to 289 pA over the corners), so the transconductance is near 1.7 nS (``doc/csa_sizing.rst``). The servo therefore drives the DC drop across the reset device towards zero with a time constant of C_s/(G_m gm_sink R_F).

Every long servo device is a ``Series`` of in-range devices, because the models cover L up to 10 µm (``sg13g2_moslv_parm.lib``) and ``Mos`` refuses a longer one. Each stack is drawn as one row of gates whose middle nodes are bare diffusion at the poly space, so the floorplan is that of the single long devices it replaced. The extrapolated 0.3/40 µm device had carried 2.1 to 2.2 times the current of four 0.3/10 µm NMOS in series at V_GS of 0 V to 0.1 V at tt, 3.5 to 3.7 times at ss and −40 °C, and 1.4 to 1.6 times at ff and 85 °C, while the PMOS tail agreed within 10 % at tt (``benches/review/series_stack_*_sg13g2.sp``, ``make review-cases``). The stacks therefore move the NMOS loads and the sink, not G_m. With 10 nA S settles at 0.25 V to 0.28 V over the corners on the schematic, so the charge bench's first guess for S went from 0.2 V to 0.3 V. With 0.2 V the operating point at ff fell back to ngspice's transient operating point and left the servo unsettled with 62 mV across the reset.

- Why so little current: an lv NMOS of 0.3/10 µm carries 25 pA to 250 pA with its gate on its source, at 27 °C and 85 °C, so a mirror load at tens of pA has no room for its diode. The loads are long stacks so that their diode still has some 60 mV to 120 mV of V_GS.
- Why C_s and not more current: the time constant scales as C_s over the tail current, and the corners move R_F and the tail together. At 10 nA the ratio of the servo's time constant to τ_F is 40.5 at tt, 31.3 at ss and 42.1 at ff on the extracted block at commit 4828522, against at least 20.
- Why SX: while leakage holds the amplifier at its rail, the transconductor can only slew C_s at 0.1 nA, which takes tens of τ_s. SX, a PMOS from IN to S with its gate on OUT, conducts only while OUT lies a threshold below IN. It then charges C_s from IN, and the charge it takes is taken from the leakage. While the servo is in its range SX is off.
- Power-up: C_s starts discharged, so the sink starts off, and in start-up without leakage IN lies below OUT, which holds S down.

The transconductor's offset is systematic: the mirror's diode side has less V_DS than its output. The drop across the reset device at 10 nA is 2.7 mV at tt, 5.2 mV at ss and 0.6 mV at ff on the extracted block at commit 4828522. With no leakage the sink carries 0.12 nA and the reset 0.04 nA at tt on the schematic, which together carry M_in's own gate current into IN (``tests/cases/test_servo.py``).

A fault of the benches showed up here. In the charge bench the copy that measures C_F holds IN and OUT at the operating point, so its own servo integrates that drop and rails. An operating point taken afterwards in the same run could land 10 mV to 40 mV off on OUT at ss. The bench now reads the circuit again (``reset``) after each C_F measurement.

Figures with 10 nA into IN, from ``signoff sim signoff/csa-sg13g2.toml charge startup loop noise --schematic --samples 0`` on the tree of the commit that brought the servo (its subject begins "The CSA carries detector leakage"), with its single 0.3/40 µm devices:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - loop gain at 1 Hz
     - 82.9 dB
     - 79.3 dB
     - 86.5 dB
     - ≥ 66 dB
   * - phase margin
     - 84.4°
     - 83.6°
     - 85.2°
     - ≥ 50°
   * - charge gain error
     - −0.51 %
     - −0.37 %
     - −0.96 %
     - ±3 %
   * - rise time
     - 13.5 ns
     - 14.4 ns
     - 12.2 ns
     - ≤ 40 ns
   * - undershoot after 10 fC
     - 2.4 %
     - 3.8 %
     - 1.9 %
     - < 5 %
   * - servo time constant, over τ_F
     - 819 µs, 44
     - 1071 µs, 27.8
     - 353 µs, 45
     - ≥ 20 τ_F
   * - ENC at 5 pF
     - 496 e⁻
     - 534 e⁻
     - 458 e⁻
     - ≤ 900 e⁻
   * - start-up within 10 τ_s
     - settled
     - settled
     - settled
     - settled

Second figures:

- The undershoot against τ_F/τ_s from the same sweep, the hand value for a second pole far below the first: 2.3 %, 3.6 % and 2.2 % against 2.4 %, 3.8 % and 1.9 %.
- The time constant at tt against C_s/(G_m gm_sink R_F), with C_s from the drawn units at 62.46 fF and the transconductances and R_F from the same operating point, within a factor of 1.5. The ``servo`` bench (``benches/servo.py``) makes this comparison at tt, and the row ``servo_hand`` of ``signoff/csa-sg13g2.toml`` holds it. Because SK is a stack, gm_sink is solved from the gm, gds and gmb of its four members. The top member alone reads 1.43 times the stack's transconductance, and with it the hand value came out 1.53 times short on the schematic.

.. list-table::
   :header-rows: 1

   * - figure, tt, 10 nA
     - schematic
     - extracted
   * - C_s, 128 units
     - 7.995 pF
     - 7.995 pF
   * - G_m (SB)
     - 1.812 nS
     - 1.813 nS
   * - gm of the sink's stack, and of its top member
     - 169.7 nS, 242.6 nS
     - 169.6 nS, 242.5 nS
   * - R_F
     - 36.09 MΩ
     - 36.05 MΩ
   * - hand value
     - 720.6 µs
     - 721.2 µs
   * - measured, band pass IN to OUT
     - 768.9 µs
     - 851.5 µs
   * - ratio
     - 1.07
     - 1.18

  The schematic column comes from the servo bench on ``cells/sg13g2/csa.spice`` at commit 4828522 (``tests/cases/test_servo.py``), the extracted one from ``signoff sim signoff/csa-sg13g2.toml servo --samples 0`` after the sign-off run of that commit. The stack's own transconductance is checked against a finite difference of its drain current on four 0.3/10 µm devices, within 2 % (``tests/cases/test_servo.py``). The extracted block's time constant is 11 % longer than the schematic's at the same hand value. Its wiring adds 601 fF to S, 7.5 % on top of C_s, and 152 fF to SA, the mirror's diode node. The schematic reads 823.7 µs with the first capacitor added, 802.6 µs with the second and 855.9 µs with both, against 851.5 µs extracted (the servo bench on copies of ``cells/sg13g2/csa.spice``). The hand value counts the drawn units only.
- The ENC that 10 nA adds in ``.noise``, in quadrature, against 2q(I_L + ΔI_servo) through the shaper's parallel term: 0.90 to 0.91 of the hand value (row ``enc_rise_hand``).

The loop bench with and without the servo agrees within 0.5 dB once both sit at one operating point. At tt the Tian probe reads 82.60 dB on the block and 80.98 dB on the same netlist with the servo's devices taken out, and Middlebrook (82.60 dB) and the open loop (82.66 dB) agree with the first. The 1.6 dB lies in the DC level of OUT, not in the servo's loop: taken out, the servo leaves M_in's gate current, about 80 pA, to the reset device, so OUT rests 2.5 mV below IN instead of 1.9 mV above it, and the PMOS load has little room (59 mV of margin on SRCP at tt). With a bench current of the sink's own DC current, 0.144 nA, drawn from IN of the netlist without the servo, OUT comes back to within 0.02 mV of the block's and the loop bench reads 82.44 dB, 0.16 dB from the block (``tests/cases/test_servo.py``). At the fast-hot crossing, where the load has 9 mV less room than R12 asks, the step is larger: 79.5 dB with the servo (``signoff sim signoff/csa-sg13g2.toml loop --schematic --samples 0 --corner ff --at temp=85 --at vdd=1.08``) against 74.1 dB before it. The gain's dependence on OUT's level is the load's, and it stands with R12 on ``misses:csa-sizing-crossing-margins``.

The fault ``rgc_input_open`` of ``signoff/csa-sg13g2.toml`` opens the auxiliary amplifier's input in the generator (``tests/faults/rgc_input_open.patch``). On the schematic at tt the loop bench then reads 37.5 dB and 37.4 dB with 10 nA, against 82.6 dB and 82.9 dB, and the ``open_loop_gain`` row fails (``signoff sim signoff/csa-sg13g2.toml loop --schematic --samples 0 --corner tt`` on a patched copy). The open gate settles where the model's gate currents put it.

With no leakage the servo's sink carries 45 pA to 0.55 nA over the conditions of ``make sizing`` (``doc/csa_sizing.rst``); the most, at the fast-hot crossing, is mostly M_in's gate current at 85 °C.
