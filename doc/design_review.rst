Design review
=============

The plan of the readout channel went through one design review before any design work. Nine findings came out of it. The table keeps, for each, the case that fails, how serious it is, what we do about it, and the test or run that shows it handled. A finding whose covering test belongs to a part not built yet names that test as one the part will bring, and the part stays on ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The SKY130 cascode has no headroom with a plain common-source auxiliary amplifier.
     - ``pfet_01v8`` 300/0.5 µm at 200 µA needs V_SG of about 1.03 V, so the output rests near 0.59 V to 0.77 V while the folding node sits at V_GS(M_aux), 0.5 V to 0.72 V. M_casn is left 0.05 V at tt and 1.8 V and nothing at 1.62 V, and the schematic gain drops to 39 dB to 61 dB.
     - high
     - The SKY130 CSA uses the DC-shifted auxiliary amplifier. ``design/sizing.py`` prints the headroom of every saturated device at every corner, low-voltage case and crossing, and fails below 50 mV of margin.
     - On SG13G2: ``tests/cases/test_sizing.py`` fails a margin of 49 mV and passes 51 mV, and ``make sizing`` prints every device's margin at every corner, at 1.08 V and at the crossings (``doc/csa_sizing.rst``), where two devices of the PMOS load miss 50 mV (``misses:csa-sizing-crossing-margins``). The loop bench at 1.08 V over 80 samples reads 78.0 dB at worst on the schematic. On SKY130 the same runs come with the CSA there, open under ``csa-sky130:*``.
   * - R2
     - The reset device's first size range misses the start-up row.
     - After the supply ramp IN sits at 0.2 V to 0.5 V, and only M_rst charges its 6 pF to 7 pF. A 0.15/40 µm device at 24 MΩ settles in 54 µs to 75 µs against 50 µs.
     - high
     - M_rst with W/L of at least 0.1, R_F of 20 MΩ to 50 MΩ and τ_F of 10 µs to 25 µs at every corner, and at least 0.3 µA of start-up current at ss. The sizing code prints charge time plus tail for every corner.
     - ``tests/cases/test_sizing.py`` rejects a reset of L = 40 µm at R_F = 100 MΩ. ``signoff run signoff/csa-sg13g2.toml`` at commit f02a719 settles the schematic at tt, ss and ff, and ``signoff sim ... startup --schematic --corner ss --at temp=-40`` at the slow-cold crossing within 1.6 mV. The reset's replica takes its source from a copy of M_in, not from OUT, so the reset carries 0.66 µA to 2.9 µA of start-up current (``doc/csa.rst``). At the nominal 25 nA R_F spreads over 17.9 MΩ to 54.2 MΩ. ``make sizing`` tunes IRST at every corner and crossing to set R_F to 30 MΩ (14.6 nA at ff to 45.3 nA at ss), holds that current inside the range the pin sinks with 0.1 V of compliance, and judges R_F, τ_F and the start-up current there: 30.0 MΩ to 30.3 MΩ and 13.5 µs to 16.5 µs at every condition, and 1.30 µA at ss (``doc/csa_sizing.rst``). At tt a copy of the reset device alone, its drain stepped by 1 mV, reads R_F within 0.9 % of the model's gds.
   * - R3
     - The CI budget does not close on 2 cores.
     - Eight minutes on 8 cores for each of five configurations is 320 core-minutes against 120. About 310 SKY130 ngspice runs each spend seconds loading models, and the charge bench repeated seven amplitudes in every mismatch sample.
     - high
     - 120 core-minutes for the whole of ``.ci/run``. Each configuration keeps its count of ngspice runs in a comment, every bench is one ngspice invocation for each corner and sample, the extra amplitudes live in the ``linearity`` bench, and ``make test`` runs each configuration once and prints its wall and CPU time.
     - ``.ci/run`` timed under ``taskset -c 0,1`` on a fresh clone, with the table in ``doc/ci_budget.rst`` (about 30 core-minutes with the CSA's schematic benches). The CSA configurations add their run counts when they are written, and stay open under ``csa-sg13g2:*`` and ``csa-sky130:*``.
   * - R4
     - The noise model leaves out the folding current sink.
     - A 40/1 µm SKY130 sink at 0.58 × gm_in is flicker-dominated even at 1 MHz and gives 453 e⁻ against 189 e⁻ from M_in. ``.noise`` reads about 500 e⁻ and an M_in-only model about 210 e⁻, a ratio of 0.42 against the 0.5 floor.
     - high
     - b and A_F are the series noise of M_in and M_sink together, M_sink's terms scaled by (gm_sink/gm_in)². M_sink is 2 µm to 4 µm long, and the datasheet names the devices that the model covers.
     - ``tests/cases/test_enc.py`` holds ``design/enc.py`` to a two-source hand case with the sink scaled by (gm_sink/gm_in)², and re-derives Table 2.2 by integration. On the SG13G2 schematic at tt the noise bench prints each device's share: M_in 231 e⁻ and the sink 148 e⁻ in the model, 261 e⁻ and 164 e⁻ in ``.noise``, and a model ratio of 0.60 (``doc/csa.rst``). The SKY130 run comes with the CSA there, open under ``csa-sky130:*``.
   * - R5
     - The second simulation of the loop gain measured another quantity.
     - The in-situ ratio −v(OUT)/v(IN) reads gm·(R_out ∥ R_F), while the Tian probe at 1 Hz reads gm·R_out. With R_out = 4.9 MΩ and R_F = 10 MΩ they differ by 3.5 dB, so a probe that halves the loop gain would pass.
     - medium
     - A Middlebrook double injection at the same break on the extracted netlist, and on the schematic an open loop with a DC-preserving break.
     - ``tests/cases/test_loop.py``: a probe patched to halve T reads 6.02 dB low and fails against Middlebrook at the same break. On the CSA's schematic at tt, Tian, Middlebrook and the DC-preserving open loop read 80.97 dB, 80.97 dB and 81.01 dB.
   * - R6
     - A literal ring check cannot pass a clean ring.
     - Contacts are separate 0.16 µm squares 0.18 µm apart (Cnt.a, Cnt.b), so merged they never form a closed loop.
     - medium
     - Tap diffusion and Metal1 are each checked as one polygon with one hole that holds the devices. Contacts are checked as a row along the centreline, corners included, with no gap over one contact pitch. ``GuardRing`` grows its hole until each side is a whole number of pitches and places a contact at every pitch, corners included.
     - ``tests/cases/test_rings.py`` runs ``checks/rings.py`` on clean rings of both kinds, which pass, and on rings with one tap-diffusion side deleted, Metal1 alone deleted on one side, three neighbouring contacts removed, a contact removed at each corner, and a missing manifest, which fail. ``tests/cases/test_ring.py`` holds the drawn contact row at one pitch with its corners. The ``ring_gap`` entry of ``signoff/primitives-sg13g2.toml`` deletes one ring side in the generator, and ``signoff run`` catches it with ``make check-layout``.
   * - R7
     - The planted off-centroid fault made a short, not an off-centroid pair.
     - Shared-diffusion fingers sit one pitch apart (0.88 µm at L = 0.5 µm), so moving one finger by a pitch lands it on its neighbour's gate.
     - medium
     - The fault swaps one A finger with one B finger in the pattern (ABBA becomes BABA), which stays clean in DRC and LVS.
     - The ``pair_off_centroid`` entry of ``signoff/primitives-sg13g2.toml``, which ``signoff run`` plants in a copy and catches with ``make check-layout``. A copy of commit 39f72d2 with the patch applied passed ``signoff run --only drc,lvs`` on all 15 cells, passed the dummy and ring checks, and failed only the centroid check, on ``nmos_pair_abba_f1`` (dx = 1380 nm) and ``nmos_pair_abba_f2`` (dx = 2760 nm). With 1-finger units BABA cannot share all its diffusion, so the generator breaks it where A meets B and the cell stays clean (``tests/cases/test_row.py``).
   * - R8
     - The end dummies of a pair tie a signal to the rail.
     - In a shared-diffusion ABBA row the ends are drain A or the tail, so an end dummy with every terminal on the rail shorts that net to VSS.
     - medium
     - End dummies of a pair sit on their own diffusion at the poly pitch. A dummy shares diffusion only with a terminal on the rail.
     - ``signoff run signoff/primitives-sg13g2.toml`` at commit 1776c2e: lvs passes on ``nmos_pair_abba_f1``, ``nmos_pair_abba_f2``, ``nmos_pair_abba_baab_f1`` and ``nmos_pair_abba_baab_f2``, whose dummies stand on their own diffusion. The dummy check of ``make check-layout`` fails any rail gate that shares diffusion with another net (``tests/cases/test_dummies.py``).
   * - R9
     - The discriminator's polarity was opposite to its locked row.
     - DOUT goes high while IN < THR, but the row asked for a rise on a step above the threshold, so ``disc.fires`` would read 0 at every corner and the hysteresis would come out negative.
     - medium
     - The locked rows follow the circuit. DOUT rises as IN steps below THR, trip points are named by the direction of IN, and the hysteresis is the rising trip point less the falling one.
     - Brought by the discriminator: a trip-point extraction test with unequal values in both orders, where a swapped pair gives a negative hysteresis and fails, and the ``disc`` bench stepping both ways. Open under ``disc-sky130:*``.

Second review
-------------

A second reading of the plan and the specification raised three more cases. We ran the shortest simulation that shows each, with the decks in ``benches/review/`` (``make review-cases``, one ngspice run for each deck, models from ``$PDK_ROOT``). All three held for the plan. None of the parts they touch is built yet, so each rule went into the part's design notes (``doc/csa.rst``, ``doc/discriminator.rst``) and each case stands on ``signoff/pending`` until its part is built and its bench shows it handled.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 22 20

   * - #
     - case
     - what the run gave
     - rule for the part
     - pending row
   * - S1
     - On SKY130 the reset PMOS needs a gate below VSS, which an ideal IRST sink in a bench hides.
     - ``reset_gate_sky130.sp`` at tt, 27 °C: ``pfet_01v8`` 300/0.5 µm at 200 µA needs V_SG = 1.042 V, and a 1/10 µm reset device at 30 MΩ then needs its gate at −0.465 V (1.62 V) or −0.285 V (1.8 V). With ``pfet_01v8_lvt`` the gate is at +0.675 V and +0.855 V. ``reset_gate_sg13g2.sp`` gives +0.440 V at 1.2 V and +0.320 V at 1.08 V on ``sg13_lv_pmos``.
     - ``pfet_01v8_lvt`` for M_in, M_rst and the replica on SKY130. Every CSA bench fails with the IRST pin less than 0.1 V above VSS.
     - ``misses:review2-reset-gate``
   * - S2
     - About 1 nA of detector leakage or mean signal current shuts the CSA off.
     - ``reset_current_sg13g2.sp`` and ``reset_current_sky130.sp``: with its gate fixed for 30 MΩ the reset device saturates at 0.92 nA (SG13G2) and 0.95 nA to 1.0 nA (SKY130), reaching 90 % of that at 54 mV to 66 mV. The hand estimate (kT/q)/R_F at 27 °C is 0.86 nA, and (kT/q)·ln 10 is 60 mV. To carry 2 nA IN must rise 22 mV to 36 mV, and 49 mV to 79 mV for 5 nA, which M_in loses from its V_SG.
     - Up to 10 nA of leakage plus mean signal current, carried by a slow, feedback-controlled sink at IN. ``startup``, ``charge`` and ``noise`` run with it applied.
     - closed: the leakage servo of the CSA on SG13G2 carries it, and its runs are rows of ``signoff/csa-sg13g2.toml`` (see R10 and R14 below)
   * - S3
     - The discriminator's NMOS input pair has no headroom at the CSA's output level, and its bench leaves THR's level open.
     - ``disc_pair_tt.sp`` and ``disc_pair_ss.sp``: with the gate at 0.59 V, 0.51 V or 0.44 V an ``nfet_01v8`` pair at 1 µA/µm to 20 µA/µm leaves its tail node 0.05 V to 0.43 V below VSS at tt and at ss, −40 °C. With the S1 fix OUT moves to 0.92 V to 1.45 V over the corners (``csa_level_sky130_ss.sp``, ``csa_level_sky130_ff.sp``), where an ``nfet_01v8_lvt`` pair leaves 0.14 V to 0.73 V for its tail and a PMOS pair leaves none.
     - NMOS low-threshold input pair with its tail sized for 0.14 V. Every ``disc`` figure runs with THR at OUT's level and 80 mV lower.
     - ``misses:review2-disc-threshold``

Second review, later findings
-----------------------------

The second review also found faults in the plan's benches. Rows R10 and R14 came with the leakage servo, R12 and R13 with the bias sinks and the load's rule. R11 is a rule for the discriminator, listed until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - R10
     - The loop probe leaves the leakage servo as an unbroken inner loop.
     - A split that put only devices touching both IN and OUT on the feedback side kept the servo's sense input on the amplifier side. A behavioural deck read 72 dB without the servo, −18 dB with the sink at its offset and −58 dB at 10 nA, and Middlebrook at the same break agreed with it.
     - high
     - The amplifier side holds the devices with a drain or source on OUT and no terminal on IN. Everything else on OUT (reset device, C_F, the servo's sense input, C_L) is on the feedback side.
     - ``tests/cases/test_loop.py``: the split of ``loop_amp_servo.spice`` puts the sense gate on the feedback side and leaves the gain within 0.5 dB of the case without a servo, and the old split reads at least 18 dB low. On the CSA the split puts SB and SX on the feedback side (``split.txt`` of each loop run). ``tests/cases/test_servo.py`` runs the loop bench at tt on the block (82.60 dB) and on the netlist without the servo with the sink's DC current drawn from IN by the bench (82.44 dB), within 0.5 dB. Without that current OUT rests 4.5 mV lower and the bench reads 80.98 dB, a difference of operating point that ``doc/csa.rst`` explains.
   * - R11
     - The discriminator's low-threshold pair is in triode at fast-hot.
     - The pair saturates only while V_SG(load) ≤ V_SG(M_in) + V_GS(pair) − V_DS,sat, and VDD cancels. On SKY130 at ff, 85 °C a ``pfet_01v8`` load leaves the pair's drains 0.27 V too low.
     - high
     - Diode loads and cross-coupled pair in ``pfet_01v8_lvt``; the discriminator's sizing code checks the inequality with 50 mV of margin at every corner and crossing; THR ranges over 0.92 V to 1.69 V.
     - A rule for the discriminator, which is not built. Its sizing table at the fast-hot crossing and ``disc`` at THR = OUT and OUT − 80 mV come with it, open under ``disc-sky130:*`` and ``misses:review2-disc-threshold``.
   * - R12
     - The PMOS cascode load leaves saturation at fast-hot.
     - OUT rests at IN's level, so SRCP and CASP share exactly V_SG(M_in). The headroom table checked ff only at −40 °C.
     - medium
     - ``design/sizing.py`` holds V_SG(M_in) ≥ 2(V_DS,sat + 50 mV) of the load, counted device by device, at every corner and crossing.
     - ``tests/cases/test_sizing.py``: room 1 mV short fails and 1 mV over passes, with the two devices' V_DS,sat unequal in both orders. ``make sizing`` (``doc/csa_sizing.rst``) shows the SG13G2 load 14 mV over at the fast-hot crossing since M_in went from 27 to 20 fingers (it was 9 mV short). SKY130 comes with its CSA.
   * - R13
     - A guard on the IRST pin voltage cannot pass in ``startup``, or guards nothing.
     - At the start of the ramp VDD is 0 V, so the pin cannot sit 0.1 V above VSS, and a guard at the end only lets the gate sit below VSS during start-up.
     - medium
     - IBIAS and IRST drawn by sinks with compliance, I = I_nom·clip(V/0.1 V, 0, 1), in every CSA bench; each fails under 99 % of nominal at the operating point, and ``startup`` also at its end.
     - ``tests/cases/test_loop.py``, ``tests/cases/test_noise_bench.py`` and the supply case: a replica sized to leave the IRST pin near VSS fails each bench. On the CSA the pin sits at 0.33 V to 0.58 V at tt, ss and ff, and at 0.15 V at the end of start-up at the slow-cold crossing, with 100 % delivered, without and with 10 nA (``signoff sim signoff/csa-sg13g2.toml startup --schematic --samples 0 --corner ss --at temp=-40``).
   * - R14
     - The noise run with leakage leaves out the leakage's own shot noise.
     - An ideal 10 nA source set by ``alter`` is noiseless, so 2qI_L, 5.8 times 4kT/(30 MΩ), would be missing from ``.noise`` while the model still agreed.
     - medium
     - The noise bench adds a resistor of 2kT/(qI_L) from IN to VSS with a noiseless VCCS of −1/R across it. The model's parallel term holds 2q(I_L + I_servo), the servo sink's own shot noise included.
     - ``tests/cases/test_noise_bench.py`` (the shot resistor and its share) and ``tests/cases/test_servo.py`` (the rise against the hand value, and a missing or garbled figure). The row ``enc_rise_hand`` of ``signoff/csa-sg13g2.toml`` holds the ENC that 10 nA adds in ``.noise``, in quadrature, within 30 % of 2q(I_L + ΔI_servo) through the shaper's parallel term. On the schematic it reads 0.90 to 0.91 at tt, ss and ff.

Third review
------------

A review of the CSA as landed on SG13G2, with a random draw of primitive sizes and a probe of bad inputs beside it, found the faults below. The rows that are mended so far are listed here, and the others come with the parts they change.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 25 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - R15
     - Start-up depended on how fast the supply rises.
     - The power-on bypass of the sink's filter was timed by CW and WD, so it joined the filter's ends only on a fast ramp. At slow-cold on the schematic OUT was 0.6 mV from its operating point 50 µs after a 1 µs ramp, 372 mV after 20 µs and 29 mV after 50 µs, and on the extracted block 438 mV after 20 µs. The start-up row tried the 1 µs ramp alone.
     - high
     - SU is held on by a comparator while BNF lies below BN: UA on BNF against two thirds of UB's current on BN, released 14 mV to 31 mV below BN, above the drop of SINK's gate leakage through the filter (2 mV to 12 mV). Two inverters put SU's gate at VSS once released. ``startup`` runs ramps of 1, 10, 20, 50 and 100 µs in one ngspice run, and the row ``startup_ramps`` holds the worst OUT error 50 µs after each ramp's end at 20 mV.
     - ``startup_ramps`` in ``signoff run signoff/csa-sg13g2.toml`` at tt, ss and ff on the extracted block, and the crossings outside CI (``doc/csa.rst``, Crossings). Up to commit b0254a4 the deck's nodesets started S, BN and BNF charged in every ramp, because ngspice starts a transient with ``uic`` from them. From rest the worst miss is 6.48 mV at ss and 10.11 mV at the fast-hot crossing. ``tests/cases/test_bypass.py``: on a copy with the timed bypass put back (``tests/faults/timed_bypass.patch``) OUT misses by 521 mV after a 20 µs ramp at slow-cold, and the block by 0.09 mV; at tt G sits at VSS with SU's V_GS at −0.33 V, and the release lies more than 4 mV past the operating point. ``tests/cases/test_csa.py`` refuses a capacitor from VDD with its body on W.
   * - R18
     - ``misses:csa-startup-slow-cold-extracted`` was a fault of the benches, not a second state of the block.
     - When gmin and source stepping failed, ngspice fell back to a transient operating point, which takes a ramped supply at 0 V, so the bench read both bias sinks off. One charge run (tt, 1.08 V, sample 20) rested on the same fallback.
     - medium
     - Every deck and Python bench switches the fallback off (``optran 1 1 1 0 0 0``), so a failed operating point stops the run, and fails when v(VDD) at an operating point is more than 1 mV from {vdd}. Every bench starts from the block's own first guesses, 56 nets at their levels at tt (``benches/sg13g2/csa_nodesets.spice``, written by ``make nodesets``), so its operating points converge directly. A pass with leakage reaches its operating point by a DC sweep of the leakage (``charge_leak``, ``startup``, ``offset``) or once through gmin stepping (the command benches), and the rest of the pass starts from it. A direct operating point with 10 nA from guesses stops up to 0.7 mV off the servo's balance, because the servo's integrator leaves Newton slow along S. The charge benches read C_F from the block's own transfer admittance instead of a held copy whose servo had no loop.
     - ``tests/cases/test_operating_point.py``: a start-up copy whose operating point sits at 0 V supply (``tests/faults/startup_op_at_zero.patch``) and a supply copy with no operating point must fail, and the VDD check fails just past 1 mV on either side. ``tests/cases/test_cf_two_port.py`` holds the C_F measurement against a hand calculation. ``tests/cases/test_nodesets.py`` regenerates the first guesses and fails when the committed file differs, holds the operating point with and without them within 0.1 mV, and starts a transient with ``uic`` from rest only with ``ns_rest``. ``signoff run signoff/csa-sg13g2.toml`` at commit d9297dc converges every operating point directly. At slow-cold on the extracted block the AC analysis that times the pass with leakage did not converge from the deck's few nodesets. Since commit b0254a4 it starts from the sweep's last point, and the pass settles there within 0.47 mV (``doc/csa.rst``, Crossings).
   * - R19
     - The bias filter's own resistor was the largest noise source.
     - ``.noise`` at tt on the schematic: 502 e⁻ in all, of which the filter's 1 MΩ ``rhigh`` 308 e⁻, M_in 280 e⁻, SINK 177 e⁻ and AUXL 127 e⁻.
     - medium
     - The filter is 30 ``rhigh`` segments of 0.5 × 135 µm, 12.0 MΩ at typ. SINK and its mirror run at L = 4 µm, SINK with 48 fingers, and RSINK takes its gate from BNF. The noise bench prints every role's share of the ENC and writes them as a table.
     - The noise bench's share table at tt (``doc/csa.rst``, Noise by device): the filter gives 68.7 e⁻ of 381.7 e⁻ on the extracted block at commit d9297dc, and the shares add up to the ENC within 1 % or the bench fails. ``tests/cases/test_noise_bench.py`` holds the share sums against a hand calculation.
   * - R16
     - The servo's long devices were four times outside the models' length range.
     - ST, SLA1 to SLA4, SLB1 to SLB4 and SK were single 0.3/40 µm devices, against L of 0.13 µm to 10 µm in ``sg13g2_moslv_parm.lib``, and ``Mos`` accepted any length. At V_GS of 0 V to 0.1 V the extrapolated 0.3/40 µm NMOS carries 2.1 to 2.2 times the current of four 0.3/10 µm in series at tt and 3.5 to 3.7 times at ss and −40 °C (``benches/review/series_stack_*_sg13g2.sp``), so the servo's figures rested on the extrapolation.
     - high
     - ``Mos`` refuses a finger width or a length over the model range of its kit and names the model file and parameter. A longer device is a ``Series`` of in-range devices, drawn as one row of gates with uncontacted middle nodes. Each servo device is four 0.3/10 µm devices in series.
     - ``tests/cases/test_mos.py``: 10 µm passes and 10.005 µm fails for both polarities and for ``Mirror``, ``Pair`` and ``Cascode`` on such a unit, as do 0.13 µm and 0.125 µm. ``tests/cases/test_csa.py`` holds every length of the CSA's netlist within the range. The test cells ``nmos_series4_w0p3_l10`` and ``pmos_series4_w0p3_l10`` pass DRC, LVS, PEX and LEF in ``signoff/primitives-sg13g2.toml``. ``signoff run signoff/csa-sg13g2.toml`` at commit 4828522 holds every row on the extracted block with the stacks, ``undershoot_leak`` at 3.13 % and ``servo_time_constant`` at 31.3 at ss (they were 4.68 % and 24.6). The row ``servo_hand`` holds the time constant at tt within a factor of 1.5 of C_s/(G_m gm_sink R_F), at 1.18 (``doc/csa.rst``).
   * - R21
     - Primitives drew off the grid for some accepted sizes.
     - A MIM unit whose side is an odd number of 5 nm steps (5.215 µm, 4.045 µm) put the dummy ring's Metal5 and the VSS rail half a step off the grid, which DRC reports as ``metal5_drw_Offgrid`` and ``Pin.e`` and which leaves a LEF pin off its metal. A guard ring's box corner or a clearance off the grid was drawn off the grid, and a MIM unit of 80 µm was accepted although Mim.g allows 5625 µm² a device.
     - medium
     - Every coordinate that a primitive derives is on the grid, or the parameter is refused with its rule. The array's ring and rail take the grid point just below the unit's centre. Box corners and clearances are refused off the grid, and a length without a unit, not finite, complex or an array raises ``RuleError``. The refusals are tabled in ``doc/primitives.rst``.
     - ``tests/cases/test_mim.py`` holds every vertex and pin of both drawn sizes on the grid and refuses a side past Mim.g (75 µm passes, 75.005 µm fails). ``tests/cases/test_ring.py``, ``tests/cases/test_guarded.py`` and ``tests/cases/test_units.py`` hold the other refusals. The test cells ``mim_u5p215_cf2_cinj3_ctest5`` and ``mim_u4p045_cf7_cinj6`` pass DRC, LVS, PEX and LEF in ``signoff/primitives-sg13g2.toml`` at commit 4828522. With the old array code the same build failed DRC on both cells with ``metal5_drw_Offgrid``, ``metal1_pin_Offgrid`` and ``Pin.e``.
   * - R17
     - The charge-gain row could not see a wrong C_F.
     - The row holds the step against the C_F measured in the same run, so an error in C_F moves both sides. With four of the eight C_F units deleted, C_F was 248 fF, the step 39.8 mV instead of 20 mV, and ``charge_gain`` passed at −1.22 %.
     - medium
     - The charge bench prints the measured C_F against ``cf_drawn``, 499.712 fF for eight 6.4 µm units at the kit's typical capacitance, a ``.param`` of ``benches/sg13g2/csa_bias.spice``. Two rows of ``signoff/csa-sg13g2.toml`` hold it: ``cf_drawn`` within 3 % at tt, and ``cf_drawn_spread`` within 13 % at tt, ss and ff, the kit's ±10 % of cmim area capacitance (``cap_wcs`` and ``cap_bcs`` in ``cornerCAP.lib``) plus 3 %.
     - The ``cf_half`` entry of ``signoff/csa-sg13g2.toml`` deletes four C_F units in the generator (``tests/faults/cf_half.patch``). On a copy of commit 915ae48 with the patch, ``signoff sim signoff/csa-sg13g2.toml charge --schematic --samples 0 --corner tt`` read −50.3 % and missed both rows, while ``charge_gain`` passed at −1.06 %. ``tests/cases/test_cf_drawn.py`` holds ``cf_drawn`` to the generator's cf group and the model file's coefficients, the spread row's limits to ``cornerCAP.lib``, and the deck's figure on a known network 0.01 % inside and past each limit. On the extracted block at commit 526056c the figure reads +1.34 % at tt, +11.31 % at ss and −8.84 % at ff (``doc/csa.rst``).
   * - R22
     - The leakage servo loses its balance at the fast-hot crossing.
     - ``charge_leak`` at ff, 85 °C and 1.08 V: 26.3 mV across the reset, a servo time constant of 6.09 τ_F against 20, and 11.7 % of undershoot against 5 %. The 0.3/10 µm stacks leak about as much as the 0.1 nA tail, so the mirror's diode node sits at 37 mV.
     - high
     - Every servo device carries at least ten times the off-state current of its own stack at every condition of ``make sizing``, and both sides of the mirror see the same V_DS. The fast-hot crossing of ``charge_leak`` is held by rows of our configuration.
     - ``make sizing`` simulates each servo stack alone with its gate on its source at the levels of the operating point and fails under ten (``tests/cases/test_sizing.py``). The rows ``servo_time_constant_fast_hot`` and ``undershoot_leak_fast_hot`` of ``signoff/csa-sg13g2.toml`` run ``charge_leak`` at ff, 85 °C and 1.08 V. Both stand on ``signoff/pending`` with the figures above, and ``make sizing`` finds the pair, the loads and the sink at 1.6 to 7.4 times their off-state current at ss, fast-hot and ff with wcs passives (``doc/csa_sizing.rst``).
   * - R23
     - An overload or a supply dip charges the servo's capacitor, and the baseline stays off for milliseconds.
     - 1 pC into IN at tt: SX charges C_s while OUT is at its rail, and OUT sits 23.7 mV above its rest 3 ms later. VDD dipping to 0.6 V for 10 µs leaves OUT 9.2 mV off 1 ms later at tt and 28.8 mV at ff.
     - high
     - A signal or a dip must not charge C_s. SX acts only on leakage that lasts, or its charge is bounded. A recovery bench fires 1 pC and then 10 fC, and dips the supply.
     - ``benches/sg13g2/recovery.sp`` with the rows ``recovery_overload``, ``recovery_overload_gain`` and ``recovery_dip`` at tt, ss and ff. ``tests/cases/test_recovery_bench.py`` runs the deck on linear models of the block against closed-form figures. ``recovery_overload`` and ``recovery_dip`` stand on ``signoff/pending`` with the figures of commit d5cd3d2 (``doc/csa.rst``, Recovery).
   * - R24
     - The servo follows a leakage fall only at its slew rate.
     - 10 nA removed at tt: OUT 37.0 mV above its new rest ten servo time constants later, because S falls at the tail's 0.1 nA into 8 pF while SX raises it at once.
     - medium
     - The servo moves S at comparable rates in both directions, and leakage steps both ways settle within ten servo time constants.
     - The rows ``recovery_leak_up`` and ``recovery_leak_down`` of the recovery bench at tt, ss and ff. ``recovery_leak_down`` stands on ``signoff/pending`` (37.0 mV, 55.3 mV and 16.5 mV at d5cd3d2), and ``recovery_leak_up`` holds (0.33 mV at tt).
   * - R25
     - Start-up fails on ramps faster than 1 µs.
     - A 100 ns ramp at slow-cold left OUT 440 mV off 50 µs later on the schematic, because IN overshot its level before the bypass let go and the reset then discharged it at about 0.6 nA.
     - medium
     - While the bypass is held, IN is held at OUT. The ramp list starts at 10 ns.
     - SH ties IN to OUT while the bypass is held. ``startup`` ramps the supply in 10 ns, 100 ns, 1 µs, 10 µs, 20 µs, 50 µs and 100 µs from rest, and in 100 ns and 1 µs from a charged state, and ``startup_ramps`` holds the worst of the nine. The failing case is a start from the charged state: from rest the 100 ns ramp at slow-cold misses by 1.67 mV even without SH. From the charged state it missed by 336 mV on the extracted block of 4ab6a3d and misses by 0.03 mV with SH (commit 10ca65f, ``doc/csa.rst``, Start-up).
