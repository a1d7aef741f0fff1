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
     - 208 µA
   * - SINK
     - folding current sink, gate on BNF
     - 48 × 6/4 µm
     - 232 µA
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
     - 1 × 4.1/0.5 µm, 1 × 4.8/4 µm (gate on BNF)
     - 4.1 µA
   * - BP, BPN, BN, BP2N, BP2
     - bias from IBIAS, and the PMOS cascode's gate
     - 16 × 8/1, 16 × 8/1, 2 × 6/4, 1 × 2.5/4, 1 × 1/1 µm
     - 10, 10, 10, 2, 2 µA
   * - RBN1 to RBN30, CBN1 to CBN59
     - low-pass filter of SINK's gate (BN to BNF): ``rhigh``, and ``cap_cmim`` units to VSS in the block's MIM array
     - 30 segments of 0.5 × 135 µm (12.0 MΩ), 59 units of 6.4 µm (3.7 pF)
     -
   * - SU
     - power-on bypass of that filter, BN to BNF, gate on G
     - 1 × 2/0.5 µm
     - none once released
   * - UA, UB, UP, UM
     - the bypass's comparator: UA on BNF against two thirds of UB's current on BN
     - 1 × 1/10, 1 × 1/10, 3 × 1/10, 2 × 1/10 µm
     - 0.35 µA, 0.23 µA
   * - UW, UN and UL, UO and UK
     - capacitor on W, and two inverters from W to G
     - 4 × 4/4 µm, 1 × 1/10 and 1 × 1/10, 1 × 1/1 and 1 × 1/10 µm
     - 51 nA in UK
   * - CF1 to CF8, CINJ1
     - C_F and C_inj, ``cap_cmim`` units of 6.4 µm, top plates on IN
     - 8 and 1 units
     -

INJ also couples onto BNF and R in the layout, so a step on INJ gives several per cent more at OUT than C_inj/C_F, with a tail that decays with the bias filter, and the test pulse is no calibration of the charge gain.

The block draws 264 µA at tt, 270 µA at ss and 256 µA at ff, and 241 µA to 274 µA over all eight conditions of ``make sizing``, against 350 µA. IRST is 25 nA nominal. MIN is sized by gm/ID: 20 fingers put it at gm/ID 14.2 at 200 µA (``design/sizing.py``). OUT rests at IN's level, so SRCP and CASP share V_SG(MIN), and R12 asks for 2(V_DS,sat + 50 mV) of it at every condition. With 27 fingers V_SG(MIN) was 354 mV at the fast-hot crossing against 363 mV. With 20 fingers it was 376 mV, 14 mV over, and it is 7 mV over since SINK went to L = 4 µm, and the gate capacitance falls from 0.79 pF to 0.6 pF, further below the noise optimum of C_det/3. MINR shrinks with MIN so that R keeps MIN's current density. Every PMOS finger is at most 10 µm wide, the top of the models' width range (``sg13g2_moslv_parm.lib``), so the loads and the bias mirror have 8 µm fingers.

The folding node sits at V_GS of AUX, 0.25 V to 0.39 V over the corners and crossings. IN sits 17 mV lower since MIN was narrowed, so at slow-cold CASN has 60 mV of margin at rest and leaves saturation 14 mV before the bottom of the 40 fC swing (``doc/csa_sizing.rst``). A wider AUX lowers the folding node, but two fingers already take SINK under 50 mV at fast-hot, so AUX stays at one finger and the 40 fC end of the range is the one to watch at slow-cold. The DC-shifted auxiliary amplifier was tried with a shift of I·R on ``rhigh``, but the resistor's temperature coefficient of −2300 ppm/K moved the folding node the wrong way, to 0.38 V cold and 0.17 V hot, so the plain amplifier stays.

The reset's replica must not take its source from OUT. With the source on OUT, the reset gate follows OUT, so during start-up, while IN is low and OUT high, the reset device carries about 1 nA and IN cannot charge. Node R, a diode copy of MIN at its current density, sits at IN's DC level from power-up on, so the reset gate stays low while IN charges and the reset device carries 0.66 µA to 2.9 µA (``make sizing``). The same change keeps the replica off OUT, which the loop probe's split between amplifier and feedback needs. With the replica on OUT, the broken loop moves the reset's gate against its channel, and the probe reads the loop gain 36 dB low.

The bias chain was the largest noise source. The IBIAS diode, its PMOS copy and the BN diode reach SINK multiplied by the mirror ratio of 24, which gave about 1880 e⁻ of a total of 1909 e⁻ at tt in the noise bench. SINK's gate is therefore held behind a low-pass filter from BN to BNF. Above its corner the filter's own resistor reaches BNF as √(4kT/R)/(ωC), so a larger resistor is quieter. With 1 MΩ the resistor was the largest source of the block, 308 e⁻ of 502 e⁻ at tt (third review, R19). The filter is now 30 segments of ``rhigh``, 0.5 × 135 µm each, 12.0 MΩ at typ and 10.4 MΩ at ff and −40 °C, with the 59 MIM units and SINK's own gate capacitance, about 9 pF in all. SINK, its mirror BN and BP2N went from L = 2 µm to L = 4 µm at the same widths, which lowers SINK's gm/ID, and SINK took 48 fingers to keep its current. The capacitor is a MIM to VSS, because a MOS capacitor either sits in depletion at 0.3 V or, with its channel on VDD, couples the supply's ramp onto the sink's gate at power-up.

SINK's gate leaks 0.1 nA to 1.4 nA over the corners, and through 12 MΩ that sets BNF 2 mV to 11 mV below BN at the operating point, most at ff. RSINK, which sets node R at IN's DC level, therefore takes its gate from BNF too. With its gate on BN it carried the full current while SINK lost up to 10 %, and R_F at ss rose from 51 MΩ to 60 MΩ.

The filter alone breaks start-up. The sink comes up late, the reset charges IN past its operating point meanwhile, and IN then discharges only through the reset's weak-inversion current of about 1 nA. A power-on bypass SU therefore joins BNF to BN while BNF lies below BN. It is released by the bias state, not by a time constant (R15):

- UA, with its gate on BNF, is compared with UM, a PMOS mirror that carries two thirds of the current of UB, whose gate is on BN. All four are 1/10 µm units. While BNF lies more than 14 mV to 31 mV below BN (ff and −40 °C to ss and 85 °C), UA carries less than UM and W rises. That threshold lies above the gate-leakage drop at every corner, by at least 6.5 mV at ff, −40 °C and 1.32 V on the schematic, where 18 mismatch samples gave 7.5 mV on average with a spread of 1.24 mV and 4.5 mV at the least. With five sevenths the margin there was 2.0 mV, and one of ten samples kept the bypass on at the operating point.
- Two inverters (UN and UL, UO and UK) turn W into SU's gate G. At the operating point G sits at 0.2 mV, so SU has its whole V_GS of −0.33 V against it and passes no current. With G on W directly, W rested at 0.1 V to 0.16 V, SU's V_GS was only −0.15 V at ff, the loop from BNF through UA and SU back to BNF had a gain near one, and operating points failed in gmin and source stepping.
- UW, a 0.5 pF PMOS capacitor on W, keeps W's noise off BNF. W rests where UA and UM balance, a node of high impedance, and UA's gate-drain capacitance couples it to BNF. Without UW the comparator's four devices gave 55 e⁻ in quadrature at tt, with UW 17 e⁻.
- The comparator draws 0.58 µA from VDD at tt, and SU nothing. C_s still starts discharged, so the leakage sink powers up off.
- SH, an NMOS of 0.5/0.5 µm on G, ties IN to OUT while the bypass is held (fourth review, R25). When the supply collapses and returns while the nets still hold their levels, IN starts at its operating level and the reset gate at 0 V, and a ramp faster than the amplifier left IN above its level, from where the reset discharged it at about 0.6 nA. With SH the amplifier holds IN at OUT's level until the bypass lets go. Once released, G sits at 0 V and SH has no V_DS, so it carries no current and adds no noise.
- The release leaves BNF up to about 29 mV below its operating level (at ss and 85 °C), and from there it settles through the filter's time constant of about 110 µs. The start-up tables below hold the result.
- SINK's gate-drain capacitance is large at L = 4 µm, and the folding node's jump when the amplifier leaves its rail at the end of start-up kicks BNF up. Above BN the comparator does not act, so BNF settles back through the filter. At slow-cold after a 100 µs ramp BNF ends 10 mV above BN 50 µs after the ramp, and OUT 3.6 mV from its operating point on the schematic.

At one IRST R_F spreads over 17.9 MΩ to 54.2 MΩ, against 20 MΩ to 50 MΩ, because a reset device in weak inversion scales with kT/q and with the few millivolts between IN and R. IRST is therefore the reset's tuning input. ``make sizing`` finds at every corner and crossing the IRST that sets R_F to 30 MΩ, 14.6 nA at ff to 45.3 nA at ss, and there R_F is 30.0 MΩ to 30.3 MΩ and τ_F 13.5 µs to 16.5 µs (``doc/csa_sizing.rst``). The pin sinks that current with at least 0.1 V of compliance everywhere. Slow-cold is the tightest, where the pin sits at 0.128 V with 26.9 nA and reaches 0.1 V at 83.9 nA. The benches of the sign-off keep the nominal 25 nA.

The sizing misses one of its own limits, which stands on ``signoff/pending``. SRCP has 49 mV at slow-cold and CASP 33 mV at fast-hot, against 50 mV. At fast-hot OUT rests 13 mV above IN, because the servo has lost its balance there (fourth review, R22), and that 13 mV comes off the load's two devices. The room itself meets R12 at every condition.

Layout on SG13G2
----------------

``CSA.draw()`` draws the matched devices as the library's own primitives, each in its own guard ring, and every other device as a ``Mos`` in a ring on its body net. The bias filter's ``rhigh`` sits in a substrate ring, and C_F, C_inj, C_s and the filter's capacitor are groups of one ``MimArray`` with its ring of dummies. The helpers are in ``blocks/floorplan.py``.

.. list-table::
   :header-rows: 1

   * - primitive
     - devices
     - unit
     - row
   * - ``Mirror`` 8:8:4, PMOS
     - BP (diode on IBIAS), BPN, AUXL
     - 2 fingers of 8/1 µm
     - 40 gates spread evenly in mirrored halves, a dummy at each end
   * - ``Mirror`` 1:24:1, NMOS, output gate on BNF
     - BN (diode), SINK, RSINK
     - 2 fingers of 6/4 µm
     - BN and RSINK side by side at the centre of 52 gates; the outputs' gates are strapped under the row to BNF, the diode's over it
   * - ``Mirror`` 3:2, PMOS
     - UP (diode on UD), UM
     - 2 fingers of 0.5/10 µm
     - 10 gates, ABABA in units
   * - ``Pair`` ABBA, PMOS
     - SA (gate IN), SB (gate OUT), tail ST
     - 1/2 µm
     - end dummies on their own diffusion; A's bars over the row, B's under it
   * - ``Cascode``, PMOS
     - SRCP under CASP
     - 40 fingers of 8/1 µm each
     - one stack a finger with a bare middle node, so Y is 40 nodes (Y1 to Y40)

``Mirror`` gained three things for the block, each with tests in ``tests/cases/test_mirror.py``: a reference of more than one unit (3:2), further outputs on the same gate in the same row (AUXL, RSINK), and an output gate of its own, strapped below the row with the rail moved under it, for SINK, whose gate sits behind the filter. RSINK takes one unit of the sink's mirror, 12 µm where it was 4.8 µm, so node R's current is 1/24 of SINK's. MINR therefore went from 4.1 µm to two fingers of 5.5/0.5 µm. That puts R 1.5 mV above IN at tt on the schematic, as the 4.1 µm device did (1.2 mV), and costs about 6 µA more supply. One 10 µm finger, MIN's own, left R 6.5 mV below IN, because RSINK's drain sits 0.4 V above SINK's and carries about 12 % more than 1/24 of SINK's current, and MINR's drain-source voltage is half of MIN's. R_F then fell by a quarter at every condition of ``make sizing``. UP and UM keep their total widths (3 µm and 2 µm) in 0.5 µm fingers, because a mirror unit needs an even number of fingers. SA and SB keep 2/2 µm each, as two 1 µm fingers. The servo's NMOS loads, the tail's stack and the bypass's comparator pair UA and UB are still single devices or ``Series`` stacks.

Each primitive's bars and pads are listed as landings, and the floorplan's taps land their vias on them with no wider metal on the bar's own layer, because the bars of other nets lie one space away. The cores leave Metal3 and above free. A shared cascode's two gate pads stand over one middle node, so one tap moves along Metal2 to a free track. ``make check-layout`` reads the block's four rows (the three mirrors and the pair), their end dummies, and the pair's centroid against IN and OUT, as well as its 35 rings.

The block is 346 × 242 µm, 83,920 µm², against the stretch row's 40,000 µm² (86,245 µm² in the sign-off of commit 1b3f74f, before the redraw). Each part's own box, ring included, takes:

.. list-table::
   :header-rows: 1

   * - part
     - area
   * - MIM array with its dummy ring and plate straps (136 × 207 µm)
     - 28,090 µm²
   * - the filter's 30 ``rhigh`` segments
     - 3,062 µm²
   * - the five primitives (sink mirror 2,708, cascode 1,345, IBIAS mirror 797, comparator mirror 632, pair 236)
     - 5,718 µm²
   * - the other 29 devices and stacks
     - 3,247 µm²
   * - channels, the port and riser strip, gaps and the corners left empty beside the array
     - 43,804 µm²

More than half is wiring and empty space, most of it the strip beside the array that the bands do not fill and the band under the array, which the sink's mirror alone spans. The array is set by C_s (128 units) and the filter's capacitor (59 units).

- The parts sit in four bands. Each band has a row under a routing channel and a row over it. The first band holds the signal path (MIN, RST, SX, CASN, AUX and the sink's mirror under the channel, the PMOS cascode and the IBIAS mirror over it), the second the bias chain, the filter's resistor and the power-on bypass, and the third and fourth the servo's long devices, with its pair and its sink over the fourth channel. The sink's mirror alone is 239 µm long, so the servo's pair and sink left the first band, whose lower row sets the block's width under the array.
- The MIM array sits over the first channel, at the right, so its pins drop straight into it.
- Stubs from a row under a channel rise on Metal3, and stubs from the row over it drop on Metal5, so the two rows never share a layer. Buses run on Metal4, one track per net. A net in more than one channel rises on Metal3 in the strip at the left edge.
- The ports are Metal1 pads on that strip, at their buses in the first channel, with MIN the first part beside IN's pad.
- IN takes the lowest track of the first channel and OUT the highest, with the rails and bias nets between them.
- Only VSS taps the substrate.

The first extraction showed that OUT must stay away from BNF, the sink's filtered gate. C_F's bottom-plate straps ran beside the filter capacitor's top-plate straps, 6.8 fF from OUT to BNF. A step on OUT then moves BNF by C/3.7 pF, SINK's 3.6 mS turns that into a current, and M_in takes it back from the detector's charge. The charge bench at tt read −2.01 % instead of about −0.6 %, and removing OUT's wiring capacitors from the extracted netlist restored the schematic's step. ``MimArray`` now takes an inward order, and the CSA's array places C_inj, C_F, C_s and the filter's units from the centre outwards. It also lists the groups so that C_F's bottom strap lies next to a VSS strap. OUT to BNF fell to 0.75 fF, and the step at tt to within 0.25 % of the schematic's step scaled by the extracted C_F.

Servo offset
------------

The servo drives the DC drop across the reset device, IN less OUT, towards the offset of its pair SA and SB and of their NMOS loads. ``benches/sg13g2/offset.sp`` sweeps the leakage from 0 nA to 10 nA and prints the drop at both ends. No row reads it. We ran it with ``signoff sim signoff/csa-sg13g2.toml offset --corner tt``, once at 1.2 V and over the 40 low-voltage samples (``--samples 40 --at vdd=1.08``), on the extracted block before the pair was drawn as a ``Pair`` (commit 1b3f74f, its sign-off's netlist) and after (commit 12b161e, the same bench on its sign-off's netlist). At tt the drop without leakage agrees with the charge bench's V(IN) less V(OUT) of the same run to 0.01 mV.

.. list-table::
   :header-rows: 1

   * - run
     - layout of SA and SB
     - drop, no leakage
     - drop, 10 nA
   * - tt, 1.2 V
     - two lone devices
     - −1.45 mV
     - 2.57 mV
   * - tt, 1.2 V
     - ``Pair`` ABBA
     - −1.33 mV
     - 2.56 mV
   * - 40 samples, tt, 1.08 V
     - two lone devices
     - mean −1.47 mV, σ 1.29 mV, −4.51 mV to 0.81 mV
     - mean 2.85 mV, σ 1.88 mV, −1.04 mV to 6.94 mV
   * - 40 samples, tt, 1.08 V
     - ``Pair`` ABBA
     - mean −1.18 mV, σ 1.26 mV, −6.34 mV to 0.40 mV
     - mean 3.12 mV, σ 1.79 mV, −3.21 mV to 5.91 mV
   * - 40 samples, tt, 1.08 V, commit b0254a4
     - ``Pair`` ABBA, MINR of two 5.5/0.5 µm fingers
     - mean −1.40 mV, σ 1.15 mV, −3.84 mV to 0.73 mV
     - mean 2.96 mV, σ 1.76 mV, −0.39 mV to 6.59 mV

The last row is the block as it stands, after MINR went to two fingers (commit 478a7fb), with the bench's operating points from the first guesses of commit 42c3a43 (``signoff sim`` on the working tree of b0254a4). The drop is a few mV, and a direct operating point resolves IN and OUT only to ``reltol`` times their level, about 0.7 mV. The sweep lands closer: on the 23 of the 40 samples where ``option reltol=1e-5`` converges, it reads the same drop within 0.014 mV without leakage and within 0.046 mV with 10 nA. In the other 17 the tighter tolerance fails in gmin stepping, so the bench keeps the default.

The spread hardly moves, because the kit's mismatch model draws each device's parameters at random from its gate area, which the pair keeps (2/2 µm a side), and it holds no gradient across the die. What the common centroid removes is the gradient part, which no simulation here represents. The systematic drop of about 1.4 mV without leakage and 2.6 mV with 10 nA comes from the servo's finite gain and its NMOS loads, which are still plain ``Series`` stacks. Either drop is a few percent of the 40 fC swing and moves OUT's rest level, not the gain.

Results
-------

``signoff run signoff/csa-sg13g2.toml`` at commit d9297dc, with the 12 MΩ filter, its bypass released by the bias state, SINK and its mirror at L = 4 µm and the servo's tail of six, signs the layout off in DRC, LVS, extraction, LEF and the rebuilt views, and holds the extracted netlist to every row at tt, ss and ff and over 40 mismatch samples at 1.08 V at tt and at ss. Both faults, ``rgc_input_open`` and ``cf_short``, are caught. Every operating point of its 185 runs converged directly, with ngspice's transient fallback switched off. The run took 979 s on the machine's eight cores. The table gives the worst value over the corners, or over the 80 samples for the low-voltage rows, beside the run of commit 4828522, with the 1 MΩ filter and the timed bypass.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst, extracted, d9297dc
     - worst, extracted, 4828522
   * - ``open_loop_gain``, with 10 nA
     - at least 66 dB
     - 81.3 dB (ss), 81.0 dB
     - 78.7 dB (ss), 78.3 dB
   * - ``phase_margin``, with 10 nA
     - at least 50°
     - 84.8° (ss), 84.8°
     - 83.9° (ss), 83.9°
   * - ``lv_open_loop_gain``, ``lv_phase_margin``
     - 66 dB, 50°
     - 81.1 dB, 84.7°
     - 78.5 dB, 83.7°
   * - ``supply_current``
     - at most 350 µA
     - 270.0 µA (ss)
     - 271.0 µA (ff)
   * - ``charge_gain``, with 10 nA
     - ±3 %
     - −1.12 % (ff), −1.06 % (ff)
     - −1.33 % (ff), −1.27 % (ff)
   * - ``lv_charge_gain``
     - ±3 %
     - −0.76 %
     - −0.98 %
   * - ``rise_time``, with 10 nA
     - at most 40 ns
     - 16.7 ns (ss), 16.7 ns (ss)
     - 16.9 ns (ss), 16.9 ns (ss)
   * - ``undershoot_leak``
     - at most 5 %
     - 3.26 % (ss)
     - 3.13 % (ss)
   * - ``servo_time_constant``
     - at least 20
     - 29.1 (ss)
     - 31.3 (ss)
   * - ``servo_hand`` (tt)
     - 0.667 to 1.5
     - 1.20
     - 1.18
   * - ``enc``, with 10 nA
     - at most 900 e⁻
     - 436 e⁻ (ss), 464 e⁻
     - 542 e⁻ (ss), 564 e⁻
   * - ``enc_model``, with 10 nA
     - 0.5 to 2
     - 0.752 (ff), 0.817
     - 0.558 (ff), 0.646
   * - ``enc_rise_hand``
     - 0.7 to 1.3
     - 0.882 (ff)
     - 0.880 (ff)
   * - ``startup``, with 10 nA
     - 1
     - 1, 1
     - 1, 1
   * - ``startup_ramps``
     - at most 20 mV
     - 3.39 mV (tt)
     - not a row yet
   * - ``linearity`` (stretch)
     - at most 1 %
     - 0.018 % (ss)
     - 0.016 % (ff)
   * - ``enc_slope`` (stretch)
     - at most 122 e⁻/pF
     - 63 e⁻/pF (ss)
     - 80 e⁻/pF (ss)

The ENC is for a noiseless VDD with the detector returned to VSS. MIN's source is on VDD, so noise on VDD then reaches OUT with about the noise gain C_T/C_F (C_T, the capacitance at IN besides C_F, as in the thesis, Section 2.7, equation (2.24)). VDD must be quiet in the shaper's band, or the detector returned to VDD.

The ENC fell by a fifth at every corner. The loop gain rose by 2.6 dB at ss, in line with SINK's higher output resistance at L = 4 µm. The charge gain moved towards zero. The servo's time constant against τ_F is near that of 4828522, because the tail of six makes up for TN's higher current. Two earlier runs of this change failed on operating points, and the mends are in the benches (R18). At 309554c the charge benches' held copy failed at ff, and at 47ef199, with its capacitor node held as well, at ff and at every corner of ``charge_leak``. The copy is gone, and C_F is read from the block's own transfer admittance (``Leakage servo`` below).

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

C_F against its drawn value
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``charge_gain`` holds the step against the C_F measured in the same run, so a wrong C_F moves both sides and passes (R17). The charge bench therefore also prints ``cf_drawn_error_pct``, the measured C_F against ``cf_drawn``, the eight units as drawn at the kit's typical capacitance:

   C_drawn = 8 × (1.5 fF/µm² × (6.4 µm)² + 0.04 fF/µm × 4 × 6.4 µm) = 8 × 62.464 fF = 499.712 fF

The area and edge terms are CJ and CJSW of ``cmim_core`` in ``capacitors_mod.lib``, with CJ set by ``cap_carea`` of ``cap_typ`` in ``cornerCAP.lib``. The value is a ``.param`` of ``benches/sg13g2/csa_bias.spice``, and ``tests/cases/test_cf_drawn.py`` holds it to the generator's cf group times the unit capacitance computed from the model file. The kit's ``cap_wcs`` and ``cap_bcs`` scale the area capacitance by 1.1 and 0.9 and leave the edge term, so the drawn C_F moves by ±9.8 % over the corners. Two rows of our configuration hold the figure:

.. list-table::
   :header-rows: 1

   * - row
     - corners
     - limit
   * - ``cf_drawn``
     - tt
     - ±3 %
   * - ``cf_drawn_spread``
     - tt, ss, ff
     - ±13 %, the kit's ±10 % of area capacitance plus 3 %

Figures of ``signoff sim signoff/csa-sg13g2.toml charge --corner CORNER --samples 0`` at commit 526056c, on the extracted netlist and, at tt, on the schematic (``--schematic``):

.. list-table::
   :header-rows: 1

   * - run
     - C_F measured
     - ``cf_drawn_error_pct``
   * - schematic, tt
     - 498.4 fF
     - −0.26 %
   * - extracted, tt
     - 506.4 fF
     - +1.34 %
   * - extracted, ss
     - 556.2 fF
     - +11.31 %
   * - extracted, ff
     - 455.5 fF
     - −8.84 %

The wiring between IN and OUT adds 8.2 fF, or 1.6 %, on the extracted block. At ss the kit adds 9.8 % on top, which leaves 1.7 % to the limit of 13 %. A copy of commit 915ae48 with ``tests/faults/cf_half.patch`` applied, which deletes four of the eight units in the generator, reads 248.6 fF on its schematic at tt after ``make commit-views``, −50.3 %, and misses both rows, while ``charge_gain`` passes at −1.06 % with a step of 39.8 mV.

On the block redrawn from the primitives (the sign-off run of commit 12b161e, extracted) C_F reads 509.7 fF at tt (+2.01 %), 559.8 fF at ss (+12.02 %) and 458.4 fF at ff (−8.27 %). The IN and OUT risers to the servo's pair, which moved to the fourth band, add about 3.3 fF, so the margin at ss is 1.0 % to the limit and 1.0 % at tt. A wider separation of the two risers, or the pair back in the first band at about 12,000 µm² more area, would win it back.

Start-up
~~~~~~~~

The ``startup`` bench ramps the supply in 10 ns, 100 ns, 1 µs, 10 µs, 20 µs, 50 µs and 100 µs in one ngspice run and reads OUT 50 µs after each ramp's end against its operating point. The row ``startup`` of the specification takes the 1 µs ramp, and our row ``startup_ramps`` the worst of the seven. With 10 nA into IN, OUT must come within 20 mV of its operating point ten servo time constants after the 1 µs and the 100 µs ramps (``startup_leak``). It cannot within 50 µs of a ramp, because C_s starts discharged and only the leakage, through SX, charges its 8 pF to S's level of about 0.27 V, which takes at least 2.2 pC/10 nA = 0.22 ms. The architecture holds the start-up with leakage to ten servo time constants for that reason. The operating point with leakage is the last point of a DC sweep of the leakage from 0 nA to 10 nA. The ramps take Gear integration, because with the trapezoidal rule the extracted block stopped on a timestep too small at IBIAS's compliance knee after a 1 µs ramp at slow-cold.

Every ramp starts from rest. ngspice starts a transient with ``uic`` from the nodesets, so the bench sets ``ns_rest`` to 1 before its ramps, which puts every net of the first guesses at 0 V (``benches/sg13g2/csa_nodesets.spice``). Up to commit b0254a4 the deck's own nodesets started S at 0.3 V and BN and BNF at 0.33 V in every ramp, so the filter that the power-on bypass must bridge started charged, and so did C_s. The tables below are from rest. OUT's error in mV in ``.ci/run`` at commit b0254a4, on the extracted block:

.. list-table::
   :header-rows: 1

   * - corner
     - 1 µs
     - 10 µs
     - 20 µs
     - 50 µs
     - 100 µs
     - with 10 nA, after 1 µs and 100 µs
   * - tt
     - 0.50
     - 0.91
     - 0.92
     - 2.72
     - 1.16
     - 0.30, 0.30 (τ_s 780 µs)
   * - ss (85 °C, 1.08 V)
     - 2.34
     - 2.38
     - 2.09
     - 5.83
     - 6.48
     - 0.33, 0.33 (τ_s 1091 µs)
   * - ff (−40 °C, 1.32 V)
     - 3.80
     - 3.78
     - 3.83
     - 3.30
     - 2.38
     - 0.19, 0.19 (τ_s 363 µs)

From rest the worst error is 6.48 mV at ss after a 100 µs ramp, against 2.36 mV with the charged start of commit d9297dc. The ramps of 10 ns and 100 ns joined the list after the fourth review, which found OUT 440 mV off 50 µs after a 100 ns ramp at slow-cold and 79 mV after a 10 ns ramp at tt (R25). Those runs started from the deck's old nodesets, with the filter and C_s charged. From rest, ``signoff sim signoff/csa-sg13g2.toml startup`` on the extracted block of commit 598a9a2 reads 0.39 mV and 0.41 mV after 10 ns and 100 ns at tt, 2.68 mV and 2.63 mV at ss, and 3.80 mV at ff. At slow-cold a copy of the deck read 1.67 mV after both. The case of R25 is therefore a start from a charged state, as after a brown-out. The bench now also ramps the supply in 100 ns and 1 µs from the first guesses, which hold every net near its operating level (``ns_rest`` = 0), and ``startup_ramps`` takes the worst of all nine. Before the IN hold SH, the 100 ns ramp from the charged state at slow-cold left OUT 336 mV off (``signoff sim signoff/crossings/csa-sg13g2.toml startup --corner slow_cold`` on the block of 4ab6a3d with the deck of 10ca65f), and with SH 0.03 mV (a copy of the deck on the extracted block with SH). With SH at tt, ss and ff the nine ramps miss by at most 5.49 mV, 3.68 mV and 3.83 mV, and the two from the charged state by at most 0.57 mV, 1.20 mV and 3.24 mV. The passes with leakage take their operating point from the sweep's last point, so the AC run that times them converges directly.

The timed bypass of 4828522 left OUT 372 mV off after a 20 µs ramp at slow-cold on the schematic (R15). On a copy of the block with that bypass and the 12 MΩ filter, the error after a 20 µs ramp at slow-cold is 521 mV, against 0.09 mV for the block (``tests/cases/test_bypass.py``).

Recovery
~~~~~~~~

The ``recovery`` bench (``benches/sg13g2/recovery.sp``) runs at tt, ss and ff in one ngspice run each. From the operating point without leakage it fires 1 pC into IN and reads OUT against its rest 3 ms later, then a 10 fC pulse against the same pulse at rest. It dips VDD to 0.6 V for 10 µs and reads OUT 1 ms after the dip. From the operating points with and without 10 nA it steps the leakage down and up and reads OUT against its new rest ten servo time constants later, the servo's time constant taken from the AC run at 10 nA as in ``charge_leak``. Every transient takes Gear integration, because with the trapezoidal rule the 1 pC transient stopped on a timestep too small at S. ``tests/cases/test_recovery_bench.py`` runs the deck on linear models of the block whose figures are known in closed form: the servo's time constant, the 10 fC step, OUT 3 ms after 1 pC, the leakage steps with a servo that falls slowly, and a dip that OUT follows through a lag.

Five rows of our configuration hold the figures (fourth review, R23 and R24). On the extracted block of commit d5cd3d2 (``signoff sim signoff/csa-sg13g2.toml recovery --corner CORNER --samples 0``):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
   * - ``recovery_overload``, OUT 3 ms after 1 pC
     - ≤ 2 mV
     - 23.7 mV
     - 21.7 mV
     - 15.1 mV
   * - ``recovery_overload_gain``, 10 fC 3 ms after 1 pC
     - ±3 %
     - −1.19 %
     - −0.57 %
     - −1.64 %
   * - ``recovery_leak_up``, 0 to 10 nA
     - ≤ 2 mV
     - 0.33 mV
     - 0.40 mV
     - 0.19 mV
   * - ``recovery_leak_down``, 10 nA to 0
     - ≤ 2 mV
     - 37.0 mV
     - 55.3 mV
     - 16.5 mV
   * - ``recovery_dip``, 1 ms after the dip
     - ≤ 2 mV
     - 9.2 mV
     - 3.0 mV
     - 28.8 mV

The ten servo time constants are 7.8 ms at tt, 10.9 ms at ss and 3.6 ms at ff. After the overload OUT sits above its rest, because SX has charged C_s while OUT was at its rail, and the sink then draws more than the leakage. After the leakage is removed S falls only at the tail's 0.1 nA into C_s. A leakage step up to 10 nA settles, because SX charges C_s at once. A step of a few nA, which SX carries only in part, fails: OUT stays far off its rest for milliseconds, and a start-up with such a leakage is not settled within ten servo time constants. Three rows miss at every corner and stand on ``signoff/pending`` with these figures, with the two rows of the fast-hot crossing.

Servo above the leakage floor: attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The servo of the block runs at about 0.1 nA, and at 85 °C its 0.3/10 µm stacks leak nearly that much with their gates on their sources. ``make sizing`` finds the pair, both loads and the sink at 1.6 to 2.6 times their own off-state current at fast-hot, and at 3.0 to 7.4 times at ss (R22). A tail that is larger by the same factor raises G_m with it, so the servo's time constant must be won back elsewhere, and the acquisition device SX must go, because it is what charges C_s on an overload and a dip (R23) and what makes the servo fast in one direction only (R24).

The attempts below ran on the schematic of a working copy of commit 92141fe, with ``signoff sim signoff/csa-sg13g2.toml charge_leak recovery --schematic`` at each corner and crossing. None is committed. The table gives the servo's time constant over τ_F with 10 nA.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - fast-hot
     - slow-cold
     - outcome
   * - a1
     - tail ×4, loads of 48 devices, sink 0.3/320 µm on S, 21 MΩ of ``rhigh`` under the sink
     - 3.4
     - none
     - 17.0
     - 54 mV across the reset, because the long sink's gate current loads S
   * - b1
     - tail ×3, loads of 48, sink 0.3/80 µm on S, 12 MΩ
     - 54
     - 26.3
     - 102
     - drop under 1 mV, but the sink at about 3 times its off-state current at fast-hot
   * - b3
     - as b1, sink 0.3/40 µm, 8 MΩ
     - 49
     - 30.9
     - 81
     - 7 mV across the reset at fast-hot
   * - c1
     - PMOS driver from VDD, C_s to VDD
     - 25
     - 12.1
     - 52
     - S cannot rise far enough to turn the driver off
   * - d2 to d4
     - S drives a short NMOS whose current a PMOS mirror returns to the diode of a long sink, tail ×3, 0.8 MΩ, 0.18 MΩ or no resistor
     - 47 to 93
     - 36 to 52
     - not run
     - too slow, 80 to 176 at ff
   * - d7 to d10
     - the same chain, tail ×10, loads of 32, 0.8 MΩ to 2 MΩ
     - 26 to 47
     - 14 to 21
     - 45, then S at its top
     - fast-hot or slow-cold misses
   * - d6
     - the same chain, tail ×4.3 (TD 2/1 µm), pair 0.5/10 µm, loads of 64, sink 0.3/320 µm at a sixteenth of the driver's current, no resistor, SX removed
     - 36.0
     - 33.2
     - 38.6
     - the best point, below

At d6 every servo stack carries at least 13.6 times its own off-state current at every condition of ``make sizing`` (the loads at fast-hot), 23.9 τ_F at ss is the least time constant, and the undershoot with 10 nA is at most 3.89 %. ENC at tt is 379 e⁻ (410 e⁻ with 10 nA), the supply current 270.9 µA and the rise 15.4 ns. The recovery bench at tt, ss and ff reads:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
   * - ``recovery_overload``
     - 3.85 mV
     - 3.69 mV
     - 1.77 mV
   * - ``recovery_overload_gain``
     - −0.17 %
     - −0.08 %
     - −0.21 %
   * - ``recovery_dip``
     - 0.07 mV
     - 0.05 mV
     - 0.11 mV
   * - ``recovery_leak_up``
     - 13.4 mV
     - 551 mV
     - 0.13 mV
   * - ``recovery_leak_down``
     - 21.7 mV
     - 42.9 mV
     - 5.5 mV

The dip no longer moves the baseline, and the overload leaves a fifth of what it did. The leakage steps are worse. Without SX only the tail moves C_s, a full swing from 0 to 10 nA takes about five servo time constants whatever the tail, and near zero leakage the sink's gain falls, so ``recovery_leak_up`` (met today) and ``startup_leak`` at tt would both be lost. The 64-device loads' gates also draw tunnelling current, so OUT rests 7 mV above IN at tt and 19 mV at fast-hot, and CASP's margin at fast-hot falls from 33 mV to 28 mV. Equal V_DS on both sides of the mirror is not reached either, because a cascode needs about 8 U_T more on the loads' gates than the tail can give. d6 is therefore not taken into the block. The next step is an acquisition path that adds current to S only after OUT has stayed at its rail for longer than an overload lasts, about a millisecond, with d6's chain.

Noise by device
~~~~~~~~~~~~~~~

The noise bench integrates each device's output noise through the shaper at 5 pF, groups the devices by their roles in the schematic (an extracted device takes the role of the schematic device with the same kind and nets), and fails unless the shares add up in quadrature to the ENC within 1 %. It writes the table as ``enc_shares.rst`` in its run folder. At tt, before the change on the schematic of commit d86546a and after it on the extracted block at commit d9297dc:

.. list-table::
   :header-rows: 1

   * - role
     - d86546a, schematic, e⁻
     - d9297dc, extracted, e⁻
   * - RBN
     - 308.5
     - 68.7
   * - MIN
     - 280.2
     - 284.7
   * - SINK
     - 176.6
     - 154.2
   * - AUXL
     - 126.9
     - 96.1
   * - SRCP
     - 97.9
     - 98.9
   * - AUX
     - 89.7
     - 67.8
   * - BP
     - 72.2
     - 83.2
   * - RST
     - 71.6
     - 69.4
   * - BPN
     - 36.1
     - 3.0
   * - BN
     - 24.6
     - 1.4
   * - SK
     - 13.8
     - 13.1
   * - UA, UM, UP, UB, UW
     - not in the block
     - 13.0, 6.2, 4.2, 3.2, 1.0
   * - total
     - 501.2
     - 381.7

The filter's resistor went from the largest share to the seventh. On the schematic at d9297dc the ENC is 376.8 e⁻, with RBN at 71.2 e⁻. The comparator's devices add 15 e⁻ in quadrature on the extracted block, which moves the total by 0.3 e⁻. M_in now gives 56 % of the noise power and SINK 16 %, so a further step needs a quieter input device or a sink at lower gm/ID still, and below about 300 e⁻ the PMOS load loses R12 (third review, R19).

The model of equations (2.33) to (2.36) covers M_in, the sink and the reset, and the bench sets each of its terms beside the same device's share. At tt on the extracted block it gives 250.0 e⁻, 141.4 e⁻ and 48.7 e⁻ against 284.7 e⁻, 154.2 e⁻ and 69.4 e⁻, ratios of 0.88, 0.92 and 0.70. The reset's ratio is the lowest, because the model takes 4kT/R_F and leaves out the kit PMOS's thermal-noise factor, as in the run of f02a719 above. Over all devices the model reads 0.752 to 0.768 of ``.noise`` over the corners, because it leaves out SRCP, AUXL, BP, AUX and the filter.

Crossings
~~~~~~~~~

Every bench ran outside CI at the four crossings that the specification's ranges allow, on the extracted block of commit 1d3d4b2, with ``make crossings``. It runs ``signoff sim signoff/crossings/csa-sg13g2.toml loop loop_leak charge charge_leak startup noise supply --corner CORNER --samples 0`` for each crossing. ``signoff sim`` cannot set the passives' corner by ``--at``, so the crossings are corners of ``signoff/crossings/csa-sg13g2.toml``, which includes the sign-off's configuration whole and adds them:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - temperature
     - VDD
     - res, cap
   * - slow_cold
     - ss
     - −40 °C
     - 1.08 V
     - wcs
   * - fast_hot
     - ff
     - 85 °C
     - 1.08 V
     - bcs
   * - ss_bcs
     - ss
     - 27 °C
     - 1.2 V
     - bcs
   * - ff_wcs
     - ff
     - 27 °C
     - 1.2 V
     - wcs

The figures, with the row that holds each:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - loop gain (dB)
     - ≥ 66
     - 83.4
     - 81.3
     - 83.9
     - 84.1
   * - loop gain with 10 nA (dB)
     - ≥ 66
     - 83.4
     - 81.7
     - 83.9
     - 84.8
   * - phase margin (°)
     - ≥ 50
     - 85.2
     - 86.4
     - 86.0
     - 86.3
   * - phase margin with 10 nA (°)
     - ≥ 50
     - 85.1
     - 86.3
     - 86.0
     - 86.3
   * - charge gain error (%)
     - ±3
     - −0.80
     - −1.06
     - −0.82
     - −0.90
   * - charge gain error with 10 nA (%)
     - ±3
     - −0.76
     - none
     - −0.78
     - −0.75
   * - rise time (ns)
     - ≤ 40
     - 13.2
     - 21.2
     - 17.6
     - 17.1
   * - rise time with 10 nA (ns)
     - ≤ 40
     - 13.3
     - none
     - 17.6
     - 17.1
   * - undershoot with 10 nA (%)
     - ≤ 5
     - 4.69
     - none
     - 3.65
     - 3.55
   * - servo time constant over τ_F
     - ≥ 20
     - 48.3
     - 6.09
     - 46.5
     - 23.8
   * - start-up, worst of five ramps (mV)
     - ≤ 20
     - 5.44
     - 10.11
     - 8.65
     - 5.85
   * - start-up with 10 nA settled
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ENC (e⁻)
     - ≤ 900
     - 331
     - 442
     - 384
     - 401
   * - ENC with 10 nA (e⁻)
     - ≤ 900
     - 367
     - 465
     - 415
     - 430
   * - supply current (µA)
     - ≤ 350
     - 277
     - 254
     - 281
     - 241
   * - C_F against drawn (%)
     - ±13
     - 11.8
     - −7.8
     - −7.7
     - 11.8

The block works at three of the four crossings, and every row holds there. The row ``cf_drawn`` (±3 % at tt) is read at the crossings too and misses by the kit's cap corner, as it does at ss and ff, where ``cf_drawn_spread`` holds instead.

At fast-hot the leakage servo loses its balance, as the fourth review found on the schematic (R22). With 10 nA the reset device carries 26.3 mV (IN 0.711 V, OUT 0.684 V), the servo's time constant is 6.09 τ_F, and OUT still falls at the end of the 600 µs transient, so the bench gives no charge gain, rise time or undershoot with leakage. The block without leakage and the other benches hold. The case is now held by two rows of our configuration at ff, 85 °C and 1.08 V, ``servo_time_constant_fast_hot`` and ``undershoot_leak_fast_hot``, which stand on ``signoff/pending`` until the servo runs above the process's leakage floor there (R22). At ff with wcs passives the servo's ratio is 23.8, the thinnest of the other three.

Two benches needed mending before they ran at every crossing. The noise bench found no operating point with 10 nA at slow-cold from a direct op, and now sweeps the leakage from 0 nA in ten steps, as ``charge_leak`` and ``startup`` already did. The loop bench's split netlist found none with the default sparse solver, neither directly nor by a sweep, which stopped at 3 nA, while the whole block swept through. KLU finds it there but finds none at ss_bcs, so the Tian deck runs again with ``.option klu`` only where the sparse solver fails (``tests/cases/test_loop.py``). At slow-cold that rerun gives 83.44 dB with 10 nA. The figures of tt, ss and ff run with the sparse solver as before.

The start-up rows hold at every crossing, from rest. The worst is 10.11 mV at fast-hot after a 100 µs ramp, as at commit b0254a4.

Low-voltage yield over 500 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc-full`` at commit 4aec853 ran 500 mismatch samples of the benches ``loop`` and ``charge`` on the extracted block at 1.08 V at tt and at ss, one ngspice run a sample (``signoff sim signoff/csa-sg13g2.toml loop charge --samples 500 --at vdd=1.08 -j 4 --corner CORNER --out build/mc-full/CORNER`` for each corner). The yield counts the samples that meet the row's limit, out of all 1000. The worst sample is the one with the least margin to its limit, and its seed is the one in the deck of its own run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - yield
     - worst sample
   * - ``lv_open_loop_gain``
     - at least 66 dB
     - 1000 of 1000 (500 at tt, 500 at ss)
     - 81.03 dB (ss, sample 195, seed 195)
   * - ``lv_charge_gain``
     - ±3 %
     - 1000 of 1000 (500 at tt, 500 at ss)
     - −0.9395 % (tt, sample 120, seed 120)
   * - ``lv_phase_margin``
     - at least 50°
     - 1000 of 1000 (500 at tt, 500 at ss)
     - 84.66° (ss, sample 250, seed 250)

The spread is small against every limit. Over the 500 samples at tt and at ss the loop gain has a standard deviation of 0.145 dB and 0.061 dB, the charge gain error 0.033 % and 0.019 %, and the phase margin 0.056° and 0.054°. The 500 samples reach 0.3 dB below the worst of the sign-off's 40 at tt (82.25 dB) and 0.13 dB below it at ss (81.16 dB).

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

- The CSA carries up to 10 nA of leakage plus mean signal current at IN once its servo has settled. Hits of 10 fC at 100 kHz alone average 1 nA.
- A slow current sink at IN, controlled by a feedback loop from the DC level of OUT and much slower than τ_F, carries that current, so the reset device keeps its small-signal operating point.
- The ``startup``, ``charge`` and ``noise`` benches run with that current applied as well as without it. The noise bench adds the sink's shot noise to the parallel noise term of the ENC equations.

Leakage servo
~~~~~~~~~~~~~

The sink SK runs from IN to VSS and is four 0.3/10 µm NMOS in series. Its gate S is the output of a PMOS-input transconductor (SA with its gate on IN, SB on OUT, both 2/2 µm) whose NMOS mirror load is two stacks of sixteen 0.3/10 µm devices, and S integrates on C_s, 128 units of the block's MIM array (about 8 pF) to VSS. The tail ST, six 0.3/10 µm PMOS in series, is mirrored through TD from TN on BN and carries about 0.11 nA at tt (63 pA to 272 pA over the conditions of ``make sizing``), so the transconductance is near 1.7 nS (``doc/csa_sizing.rst``). It had four members until SINK's mirror went to L = 4 µm. BN's diode then sat about 35 mV higher, TN carried more, and the servo's time constant fell to 21.9 τ_F at ss on the extracted block, with the undershoot at 4.79 % against 5 %. With six members the schematic reads 27.8 and 3.37 % there. The servo therefore drives the DC drop across the reset device towards zero with a time constant of C_s/(G_m gm_sink R_F).

Every long servo device is a ``Series`` of in-range devices, because the models cover L up to 10 µm (``sg13g2_moslv_parm.lib``) and ``Mos`` refuses a longer one. Each stack is drawn as one row of gates whose middle nodes are bare diffusion at the poly space, so the floorplan is that of the single long devices it replaced. The extrapolated 0.3/40 µm device had carried 2.1 to 2.2 times the current of four 0.3/10 µm NMOS in series at V_GS of 0 V to 0.1 V at tt, 3.5 to 3.7 times at ss and −40 °C, and 1.4 to 1.6 times at ff and 85 °C, while the PMOS tail agreed within 10 % at tt (``benches/review/series_stack_*_sg13g2.sp``, ``make review-cases``). The stacks therefore move the NMOS loads and the sink, not G_m. With 10 nA S settles at 0.25 V to 0.28 V over the corners on the schematic, so the charge bench's first guess for S went from 0.2 V to 0.3 V. With 0.2 V the operating point at ff fell back to ngspice's transient operating point and left the servo unsettled with 62 mV across the reset.

- Why so little current: an lv NMOS of 0.3/10 µm carries 25 pA to 250 pA with its gate on its source, at 27 °C and 85 °C, so a mirror load at tens of pA has no room for its diode. The loads are long stacks so that their diode still has some 60 mV to 120 mV of V_GS.
- Why C_s and not more current: the time constant scales as C_s over the tail current, and the corners move R_F and the tail together. At 10 nA the ratio of the servo's time constant to τ_F is 40.5 at tt, 31.3 at ss and 42.1 at ff on the extracted block at commit 4828522, against at least 20.
- Why SX: while leakage holds the amplifier at its rail, the transconductor can only slew C_s at 0.1 nA, which takes tens of τ_s. SX, a PMOS from IN to S with its gate on OUT, conducts only while OUT lies a threshold below IN. It then charges C_s from IN, and the charge it takes is taken from the leakage. Of a leakage of a few nA, SX carries only part onto C_s, and the rest of C_s's charge comes at the transconductor's 0.1 nA. While the servo is in its range SX is off.
- Power-up: C_s starts discharged, so the sink starts off, and in start-up without leakage IN lies below OUT, which holds S down.

The transconductor's offset is systematic: the mirror's diode side has less V_DS than its output. The drop across the reset device at 10 nA is 2.7 mV at tt, 5.2 mV at ss and 0.6 mV at ff on the extracted block at commit 4828522. With no leakage the sink carries 0.12 nA and the reset 0.04 nA at tt on the schematic, which together carry M_in's own gate current into IN (``tests/cases/test_servo.py``).

The charge benches once measured C_F on a second copy of the block whose IN and OUT were held by sources at the first one's levels. That copy's servo had no loop around it, because its IN was held, so its capacitor node was an integrator whose level only the solver's tolerance set. On the extracted block at ff the operating point then failed in gmin and source stepping, and holding the copy's S as well did not mend it at the other corners. The benches now read C_F from the block itself. Two AC runs at 1 MHz at the operating point, a current into IN and then one into OUT, give the transfer admittance y12 = a2/(a2 b1 − a1 b2) from IN's and OUT's responses a and b, and C_F = −Im(y12)/ω is the current into IN held at AC ground per volt on OUT, the quantity the held copy measured. On a test network of 500 fF, 30 MΩ and a 20 fF to 3 fF bridge through a resistor to ground, with an amplifier of gain 1000 between them, the deck reads 500.054 fF against 500.053 fF by hand. On the extracted block the two agree within 0.02 % at ff (455.52 fF against 455.45 fF for the held copy).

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

The row ``undershoot_leak`` is not resolved. In the sign-off runs of commits 6798338 and b0254a4 at ss (3.61 % and 4.45 %, against 5 %) its maximum lies at the end of the 600 µs window, where OUT is still rising. ``benches/sg13g2/undershoot_window.sp`` runs the same step over 3 ms with steps of up to 1 µs, and the same transient without the charge (``signoff sim signoff/csa-sg13g2.toml undershoot_window --corner CORNER --samples 0`` at b0254a4, no row reads it):

.. list-table::
   :header-rows: 1

   * - corner
     - row in the sign-off
     - largest rise over 3 ms
     - OUT without the charge, at 600 µs and 3 ms
   * - tt
     - 3.08 %
     - 4.74 %
     - +0.55 mV, +0.90 mV
   * - ss
     - 4.45 %
     - 1.46 % at 265 µs
     - −0.46 mV, −0.99 mV

The bound of 5 % is 0.89 mV of the 18 mV step, and the transient drifts by about as much without any charge, so the row reads the drift, not the block's pulse response. At 600 µs at ss steps of 200 ns and 1 µs differ by 0.77 mV, and ``option abstol=1e-15`` changes neither run. It stands on ``signoff/pending`` as ``misses:csa-undershoot-leak-unresolved``. The mend is a reading against the run without the charge on the same time points, over a window that holds the peak, with the recovery bench (R23, R24).

The loop bench with and without the servo agrees within 0.5 dB once both sit at one operating point. At tt the Tian probe reads 82.60 dB on the block and 80.98 dB on the same netlist with the servo's devices taken out, and Middlebrook (82.60 dB) and the open loop (82.66 dB) agree with the first. The 1.6 dB lies in the DC level of OUT, not in the servo's loop: taken out, the servo leaves M_in's gate current, about 80 pA, to the reset device, so OUT rests 2.5 mV below IN instead of 1.9 mV above it, and the PMOS load has little room (59 mV of margin on SRCP at tt). With a bench current of the sink's own DC current, 0.144 nA, drawn from IN of the netlist without the servo, OUT comes back to within 0.02 mV of the block's and the loop bench reads 82.44 dB, 0.16 dB from the block (``tests/cases/test_servo.py``). At the fast-hot crossing, where the load has 9 mV less room than R12 asks, the step is larger: 79.5 dB with the servo (``signoff sim signoff/csa-sg13g2.toml loop --schematic --samples 0 --corner ff --at temp=85 --at vdd=1.08``) against 74.1 dB before it. The gain's dependence on OUT's level is the load's, and it stands with R12 on ``misses:csa-sizing-crossing-margins``.

The fault ``rgc_input_open`` of ``signoff/csa-sg13g2.toml`` opens the auxiliary amplifier's input in the generator (``tests/faults/rgc_input_open.patch``). On the schematic at tt the loop bench then reads 37.5 dB and 37.4 dB with 10 nA, against 82.6 dB and 82.9 dB, and the ``open_loop_gain`` row fails (``signoff sim signoff/csa-sg13g2.toml loop --schematic --samples 0 --corner tt`` on a patched copy). The open gate settles where the model's gate currents put it.

With no leakage the servo's sink carries 45 pA to 0.55 nA over the conditions of ``make sizing`` (``doc/csa_sizing.rst``); the most, at the fast-hot crossing, is mostly M_in's gate current at 85 °C.
