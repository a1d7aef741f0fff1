Primitives on SG13G2
====================

The mirror, the differential pair and the cascode stack are drawn from the same finger row. Gates sit on the poly pitch (L + 0.38 µm), and neighbouring fingers share a diffusion column wherever both of them have that net on that side. Where they do not, the row breaks its diffusion and skips to the next free slot of the poly grid that clears Act.b, which is two slots at L = 0.5 µm and at L = 1 µm. The same rule places the dummies, because a dummy's drain and source are both on the rail, so it can only share diffusion with a column that is itself on the rail. Every primitive sits in its own guard ring: a substrate ring on VSS for NMOS, an n-well ring on VDD for PMOS.

Wiring stays on Metal1 and Metal2. Each diffusion column carries a Metal1 stripe over its contacts, and the stripes run up or down to Metal2 bars, one per net and side, with a Via1 on each stripe of that net. Every pin is on Metal1.

Current mirror
--------------

``Mirror(unit, ratio, dummies=1)`` is a 1:N mirror in one row. Each unit has an even number of fingers, so both of its end columns are sources on the rail. The drain columns of the input (A) and the output (B) are interleaved mirror-symmetrically, with A in the middle where the counts allow (1:4 with 2-finger units gives B B A B B). All gates share one poly strap above the row, contacted over the source next to the input drains, and a Metal1 stripe from that contact to the IN bar draws the diode connection. The sources run down to a Metal1 rail that reaches the guard ring on both sides. The end dummies share the end source columns, and their gates are contacted on that rail.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - IN
     - input current; gate and drain of the input device
   * - OUT
     - output drain
   * - VSS or VDD
     - sources, dummies, body and guard ring

Differential pair
-----------------

``Pair(unit, pattern, dummies=1)`` draws ``ABBA`` in one row or ``ABBA/BAAB`` in two rows, with units of any finger count. A's gates share a poly strap above each row and B's a strap below, and the same holds for the drains: DA runs up to its bar and DB down to its own. The tail S runs both ways. On each side the three bars are stacked in the same order (drain, tail, gate), and every bar spans the whole row, so A's wiring is the mirror image of B's. Vertical Metal1 connectors beside the dummies join the rows, with S, DA and GA on the left and S, DB and GB on the right, so they are equally long too.

Where the shared rows leave A's drains unlike B's, which happens in one ABBA row of units with an odd finger count because both row ends are then DA, the diffusion is broken wherever a unit of A meets a unit of B. One ABBA row of 1-finger units is then drawn as [A] [B B] [A], and each device has two outer drain columns.

A row of a pair ends on a drain (1-finger units) or on the tail (2-finger units), and neither may be tied to the rail. The end dummies therefore stand on their own diffusion, at the next free slot of the poly grid, and their gates and both columns are tied to the guard ring. In two rows the upper row's dummies go up and the lower row's down. A lone row ties them both ways, so that A's and B's bars cross the same dummy wiring.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - DA, DB
     - drains of A and B
   * - GA, GB
     - gates of A and B
   * - S
     - common source (tail)
   * - VSS
     - dummies, body and guard ring

The balance of the wiring was checked on Magic's capacitance-only extraction (``signoff extract signoff/primitives-sg13g2.toml`` on the four pair cells, at the commit that split the 1-finger row). The table gives the total wiring capacitance of each net.

.. list-table::
   :header-rows: 1

   * - cell
     - DA
     - DB
     - GA
     - GB
   * - ``nmos_pair_abba_baab_f2``
     - 12.43 fF
     - 12.43 fF
     - 18.47 fF
     - 18.47 fF
   * - ``nmos_pair_abba_baab_f1``
     - 8.85 fF
     - 8.84 fF
     - 11.52 fF
     - 11.51 fF
   * - ``nmos_pair_abba_f2``
     - 5.12 fF
     - 5.11 fF
     - 8.10 fF
     - 8.07 fF
   * - ``nmos_pair_abba_f1``
     - 4.24 fF
     - 4.25 fF
     - 5.93 fF
     - 5.92 fF

Both gate straps of a row run its whole length, so every net of A agrees with its counterpart of B to within 0.4 %. The schematic's drain areas of A and B are equal in every pair cell (``tests/cases/test_pair_balance.py``). Before the split, the 1-finger row had DA 9 % above DB and a drain area of 1.36 µm² for A against 0.76 µm² for B, and the split cost 23 µm² of area.

Cascode stack
-------------

``Cascode(lower, upper)`` stacks the lower device (gate G, source S) under the upper one (gate GC, drain D). With equal finger widths and counts the two share diffusion: each lower finger meets its upper finger across a middle node that has no contact and is only Gat.b (0.18 µm) wide, which keeps that node's capacitance small. Each middle node is then its own net, so the schematic holds one series stack per finger (``XL1``, ``XU1``, ``XL2`` and so on), and LVS matches it as drawn. Lower gates are strapped below the row and upper gates above, with their contacts over middle nodes, where no stripe runs. Devices of unequal width stand side by side instead, the upper one mirrored so that its gate contact is on the far side, and their middle node is one Metal1 link from the lower drain bar to the upper source bar.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - D
     - drain of the upper device
   * - GC
     - gate of the upper (cascode) device
   * - G
     - gate of the lower device
   * - S
     - source of the lower device
   * - VSS or VDD
     - body and guard ring

Series stack
------------

``Series(unit, count)`` puts ``count`` equal single-finger devices in series under one gate, in place of a device longer than the models cover (L up to 10 µm in ``sg13g2_moslv_parm.lib``). The gates stand in one row, and each middle node is bare diffusion of Gat.b (0.18 µm), as in the shared cascode, so four 0.3/10 µm devices take a row only 0.54 µm longer than one 0.3/40 µm device. The gates share one poly strap, contacted over the source, and only the two end columns carry contacts. The schematic holds one line a member, from the drain down (``XSK_1`` to ``XSK_4``), and the middle nets are named after the device (``SK_1`` to ``SK_3``). Each member's drain and source areas count half of a middle column, so the lines match the layout in LVS.

The test cells ``nmos_series4_w0p3_l10`` and ``pmos_series4_w0p3_l10`` carry the CSA's servo size.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - D
     - drain of the first member
   * - G
     - the common gate
   * - S
     - source of the last member
   * - VSS or VDD
     - body and guard ring

Unit-capacitor array
--------------------

``MimArray(kit, unit, groups, rail="VSS")`` places square ``cap_cmim`` units on a grid, in named groups (``(("cf", 8), ("cinj", 1))`` for the CSA's C_F and C_inj), inside one complete ring of dummy units. The active units fill the most nearly square rectangle, and the smallest group takes the middle, so ``cinj`` sits at the centre of a 3 × 3 core with ``cf`` around it. Each unit is a MIM square with Vmim cuts at 0.84 µm spacing under a TopMetal1 plate, on a Metal5 bottom plate 0.6 µm larger (Mim.c). Neighbouring plates in a row face each other along a whole side, so they stand at least Mn.e (0.24 µm) apart, the space beside a Metal5 line wider than 0.39 µm over a run of more than 1 µm. That space sets the pitch across a row only where the unit is small, as with the 4.045 µm unit of ``mim_u4p045_cf7_cinj6``. Elsewhere the TopMetal1 plates set it.

The group wiring stays in the channels between rows. A unit's top plate leaves upwards on a TopMetal1 tab of the minimum width (1.64 µm), drops through TopVia1 onto a Metal5 strip and through Via4 onto a Metal4 strap in the channel above its row. Its bottom plate drops on a Metal5 tab to a strap in the channel below. Within a channel the tops take the lower straps and the bottoms the upper ones, ordered so that a group's two plates never lie on neighbouring straps. Metal3 connectors gather every top strap on the left of the array and every bottom strap on the right, and each connector ends in a via stack on a Metal1 pin. Every dummy ties its top plate to its own bottom plate through TopVia1, and the ring's bottom plates are joined on Metal5 and brought down to the VSS pin.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - CF_T, CF_B
     - top and bottom plates of ``cf``
   * - CINJ_T, CINJ_B
     - top and bottom plates of ``cinj``
   * - VSS
     - both plates of every dummy

A unit side that is an odd number of 5 nm steps (5.215 µm, 4.045 µm) has its centre half a step off the grid. The dummy ring's Metal5 strips and the rail's via stack are therefore placed on the grid point just below the centre, and every other coordinate of the array is built from grid values.

A unit of 6.4 µm gives 1.5 fF/µm² × 40.96 µm² + 40 aF/µm × 25.6 µm = 62.46 fF at tt (``cornerCAP.lib`` and the ``cmim_core`` model), so C_F is 0.500 pF and C_inj 62.5 fF. The array covers 2311 µm².

Rhigh resistor
--------------

``Resistor(kit, width, length, segments)`` draws ``rhigh`` as straight parallel segments joined in series on Metal1. Each segment is a PolyRes body between two GatPoly heads, whose contacts sit exactly Rhi.d (0.20 µm) from the body under SalBlock. One box of pSD, nSD and EXTBlock covers the poly with 0.18 µm to spare (Rhi.c, Rhi.e). The schematic holds one ``rhigh`` line per segment with ``l`` equal to the body length, which is what Magic extracts. The bulk is the substrate, tied to the VSS guard ring, and the ring keeps 0.52 µm from the poly so that the implants clear the ring's pSD (Rhi.c + pSD.b + pSD.c1).

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - A, B
     - ends of the resistor
   * - VSS
     - bulk and guard ring

The model's typical sheet resistance is 1360 Ω/sq on a width narrowed by 0.04 µm twice, once in the kit's subcircuit and once in the r3_cmc model, plus 80 Ω·µm of head resistance at each end. The 4-segment test cell of 0.5 × 5 µm then comes to 66.04 kΩ in the hand calculation and 66.04 kΩ in ngspice at tt (``tests/cases/test_resistor.py``, which holds the two within 1 %).

Refused parameters
------------------

A primitive checks its parameters in its constructor and raises ``RuleError`` with the rule's name, so a size that the kit or its models do not allow never reaches a layout. The table lists every refusal. Rows marked structure follow from the way the primitive is drawn, not from a kit rule. Besides these, a part of the wrong type (a kit that is not a ``Kit``, a unit that is not a ``Mos``), an empty net or rail and a gate side other than left or right are refused.

.. list-table::
   :header-rows: 1

   * - primitive
     - parameter
     - refused when
     - source
   * - every primitive
     - any length
     - it has no length unit, or its magnitude is complex or an array
     - unit
   * - every primitive
     - any length
     - it is NaN or infinite
     - finite
   * - every primitive
     - any length, ring box corners and ring clearances included
     - it lies off the 5 nm grid
     - grid
   * - ``Mos``
     - polarity
     - it is neither ``n`` nor ``p``
     - structure
   * - ``Mos``
     - fingers
     - it is not a whole number, or under 1
     - structure
   * - ``Mos``
     - length
     - under 0.13 µm
     - Gat.a1 (NMOS), Gat.a2 (PMOS)
   * - ``Mos``
     - length
     - over 10 µm
     - ``sg13g2_moslv_parm.lib``, L
   * - ``Mos``
     - finger width
     - under 0.3 µm
     - Cnt.a + 2 Cnt.c
   * - ``Mos``
     - finger width
     - over 10 µm
     - ``sg13g2_moslv_parm.lib``, W
   * - ``Series``
     - unit
     - it is not a single-finger ``Mos``
     - structure
   * - ``Series``
     - count
     - under 2
     - structure
   * - ``Mirror``
     - unit
     - it has an odd number of fingers, so it ends on a drain
     - structure
   * - ``Mirror``, ``Pair``
     - ratio, dummies
     - not a whole number, or under 1
     - structure
   * - ``Pair``
     - pattern
     - it is neither ``ABBA`` nor ``ABBA/BAAB``
     - structure
   * - ``Cascode``
     - lower and upper device
     - they come from two kits or have two polarities
     - structure
   * - ``GuardRing``
     - kind
     - it is neither ``substrate`` nor ``nwell``
     - structure
   * - ``GuardRing``
     - width
     - under 0.3 µm
     - Cnt.a + 2 Cnt.c
   * - ``GuardRing``
     - width
     - an odd number of grid steps, which puts the contacts off the grid
     - grid
   * - ``GuardRing``
     - box
     - it is not four lengths, or it is empty
     - structure
   * - ``GuardedMos``, ``Guarded``
     - clearance
     - zero or negative
     - structure
   * - ``MimArray``
     - unit side
     - under 1.14 µm
     - Mim.a
   * - ``MimArray``
     - unit side
     - under 2.4 µm, where the TopMetal1 plate over the Vmim cuts is narrower than 1.64 µm
     - TM1.a
   * - ``MimArray``
     - unit side
     - over 75 µm, an area over 5625 µm² for one device
     - Mim.g
   * - ``MimArray``
     - groups
     - not (name, count) pairs, none at all, a name that is not a lower-case word or is ``dummy``, a count that is not a whole number of at least 1, or a repeated name
     - structure
   * - ``MimArray``
     - inward
     - it does not name each group exactly once
     - structure
   * - ``Resistor``
     - width
     - under 0.5 µm
     - Rhi.a
   * - ``Resistor``
     - segment length
     - under 0.5 µm
     - Rhi.f
   * - ``Resistor``
     - segments
     - not a whole number, or under 1
     - structure

Test cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - area
   * - ``nmos_mirror_1to4``
     - ``sg13_lv_nmos``, 2-finger units of 2/1 µm, 1:4
     - 117.4 µm²
   * - ``pmos_mirror_1to1``
     - ``sg13_lv_pmos``, 4-finger units of 2/1 µm, 1:1 (B A A B)
     - 110.0 µm²
   * - ``nmos_pair_abba_f1``
     - ``sg13_lv_nmos`` 2/1 µm, 1-finger units, ABBA, split as [A] [B B] [A]
     - 165.2 µm²
   * - ``nmos_pair_abba_f2``
     - the same with 2-finger units
     - 188.6 µm²
   * - ``nmos_pair_abba_baab_f1``
     - 1-finger units, ABBA over BAAB
     - 253.5 µm²
   * - ``nmos_pair_abba_baab_f2``
     - 2-finger units, ABBA over BAAB
     - 337.4 µm²
   * - ``nmos_cascode_f2``
     - 2 × 2/1 µm under 2 × 2/0.5 µm, shared diffusion
     - 41.1 µm²
   * - ``pmos_cascode_f2``
     - 2 × 2/1 µm under 2 × 2/1 µm, shared diffusion
     - 53.4 µm²
   * - ``pmos_cascode_w4_w2``
     - 2 × 4/1 µm under 2 × 2/1 µm, side by side
     - 75.2 µm²
   * - ``mim_cf8_cinj1``
     - 5 × 5 ``cap_cmim`` units of 6.4 µm: ``cf`` 8, ``cinj`` 1, 16 dummies
     - 2311.2 µm²
   * - ``mim_u5p215_cf2_cinj3_ctest5``
     - 7 × 4 ``cap_cmim`` units of 5.215 µm: ``cf`` 2, ``cinj`` 3, ``ctest`` 5, 18 dummies
     - 2161.4 µm²
   * - ``mim_u4p045_cf7_cinj6``
     - 15 × 3 ``cap_cmim`` units of 4.045 µm: ``cf`` 7, ``cinj`` 6, 32 dummies
     - 2342.5 µm²
   * - ``rhigh_w0p5_l5_s4``
     - ``rhigh``, 4 segments of 0.5 × 5 µm
     - 36.0 µm²

The areas are signoff's figures. That of the array of 5.215 µm units comes from ``signoff run signoff/primitives-sg13g2.toml`` on the change that added it, applied to commit e775a44, and that of the array of 4.045 µm units from the same command on the change that spaced its plates by Mn.e, applied to commit 3840a88. Their unit sides are odd numbers of grid steps, so sign-off's off-grid rules cover the half-step centre of the unit. Every cell passes drc, lvs, pex, lef and rebuilt in ``signoff run signoff/primitives-sg13g2.toml``.

Once, outside CI, the generators were run at other sizes on commit 9afbcf6: a 1:3 mirror of 2-finger units, an ABBA pair of 1-finger units, an ABBA/BAAB pair of 3-finger units, a shared cascode of 3 fingers over a 0.13 µm upper device and a side-by-side cascode, each in both polarities at W/L of 0.3/0.13 µm, 0.5/0.3 µm, 1/0.5 µm and 4/2 µm (40 cells). ``signoff run --only drc,lvs`` on a configuration of those cells, kept outside the repository, passed drc and lvs on all 40, and ``python -m wheelwright_cells.checks`` passed all 48 dummy and centroid checks of the mirrors and pairs among them.

Benches and results
-------------------

Both benches run on the extracted cells. ``mirror`` forces 10 µA into IN of each mirror and holds OUT at IN's voltage with a voltage-controlled source, so both drains sit at one voltage. ``pair`` sinks 20 µA from S of each pair, holds both drains at VDD, and sweeps the differential input about VDD/2 to find the input at which the drain currents are equal. The ``offset_mv`` row reads ``nmos_pair_abba_baab_f2``, and the other three pairs are printed under their own names.

The figures below come from ``.ci/run`` on a fresh clone of commit 1776c2e.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - ``ratio_error_pct``, 1:4 NMOS
     - −0.00011 %
     - −0.00005 %
     - −0.00020 %
     - ±2 %
   * - ``ratio_error_pct``, 1:1 PMOS
     - −0.00019 %
     - −0.00009 %
     - −0.00027 %
     - ±2 %
   * - V_GS of the NMOS input at 10 µA
     - 0.361 V
     - 0.385 V
     - 0.342 V
     -
   * - V_SG of the PMOS input at 10 µA
     - 0.511 V
     - 0.538 V
     - 0.475 V
     -

.. list-table::
   :header-rows: 1

   * - pair (tt, 40 mismatch samples)
     - gate area of A
     - offset, one sigma
   * - ``nmos_pair_abba_baab_f2`` (the row)
     - 16 µm²
     - 1.30 mV (limit 2 mV, stretch)
   * - ``nmos_pair_abba_baab_f1``
     - 8 µm²
     - 2.04 mV
   * - ``nmos_pair_abba_f2``
     - 8 µm²
     - 2.38 mV
   * - ``nmos_pair_abba_f1``
     - 4 µm²
     - 2.06 mV

The kit's mismatch model depends on gate area alone, about 3.9 mV·µm for the threshold, so the pattern does not show in these figures, and 40 samples carry about 11 % of statistical spread. A 300-sample run on the schematics (``signoff sim ... pair --schematic --samples 300``) gave 1.40 mV, 2.10 mV, 1.92 mV and 2.80 mV for the same four cells.

The mirror error is near zero because the extraction holds no resistance and the models have no stress or well-proximity terms, so the bench shows that the drawn ratio and the device sizes are right, not the systematic error of a real layout. We compared it once with a second simulation, ``tests/cases/test_mirror_bench.py``, which runs in pytest. On the committed schematic at tt, 27 °C and 1.2 V the bench reads −0.000109 %, and the two devices written out as kit devices, with OUT held at IN's voltage, read −0.000086 %. The test allows 0.5 % between the two, and a mirror with IN and OUT swapped reads −93.75 %, which it fails.

The ``mim`` bench drives one group of the extracted array with 1 V at 1 MHz, holds every other plate at AC ground, and reads the group's capacitance as the current through its bottom plate, so that only charge passing between the group's own plates counts. It runs two copies of the array in one ngspice run, one for each group. The figures come from ``signoff run signoff/primitives-sg13g2.toml --only drc,lvs,pex,lef,rebuilt,spec`` at commit dac238f.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss (cap wcs)
     - ff (cap bcs)
     - limit
   * - C of ``cf``
     - 509.5 fF
     - 558.7 fF
     - 460.2 fF
     -
   * - C of ``cinj``
     - 63.24 fF
     - 69.40 fF
     - 57.09 fF
     -
   * - ``ratio_error_pct``
     - +0.70 %
     - +0.63 %
     - +0.77 %
     - ±2 %

We compared the bench once with the hand calculation. On the committed schematic at tt, ``tests/cases/test_mim_bench.py`` reads 62.464 fF for ``cinj`` and 499.71 fF for ``cf``, equal to one and eight hand-calculated units within 1 %, and an array with one ``cf`` unit taken out reads a ratio error of −12.5 %. After extraction the tt figures lie 1.25 % (``cinj``) and 1.95 % (``cf``) above the hand values, because Magic adds 0.78 fF and 9.76 fF of wiring between each group's top and bottom nets (``signoff extract``). That wiring is what moves the ratio 0.7 % above 8.

Layout checks
-------------

``make check-layout`` runs ``python -m wheelwright_cells.checks build/sg13g2`` on the built GDS and the generator's ``manifest.json``. It traces nets in the GDS with KLayout (GatPoly and diffusion through Cont to Metal1 and up the via stack to TopMetal1, and MIM through Vmim, named by the pin labels) and reads each gate inside a manifest row.

- Guard rings: the tap diffusion and the Metal1 of each ring, taken inside the ring's band, must each be one polygon with one hole that holds the ring's hole and every other diffusion of the cell. Along the centreline, corners included, no two neighbouring contacts may lie more than one contact pitch (0.34 µm) apart.
- Dummies: both end gates of every mirror or pair row must be on the rail, with the diffusion on both of their sides on the rail too, and no other gate on the rail may share diffusion with a signal net. A MIM array must be a complete grid whose outer ring is dummies with both plates on the rail.
- Centroid: the gate-area centroids of the GA and GB gates of a pair, over all of its rows, must agree to less than one grid step (5 nm) in x and in y.

Sign-off's drc runs the kit's KLayout deck. Its M1.e to M5.e and M1.f to M5.f, the wider spaces beside a wide line, are written as a separation between a metal and its own wide part, and that form misses a space under the rule between two wide lines. ``tests/cases/test_wide_space.py`` checks these rules, with the kit's values, on Metal1 to Metal5 of every built cell and of the CSA. It flags a space under the rule with a parallel run past the rule's run, where one of the two edges bounds a part of the metal wider than the rule's width. Its probes put two lines at each limit (space, width and run) and one grid step past it, with the wider line on either side in the space and width probes.

A missing or unreadable manifest or GDS, a manifest entry without its keys, or a net that carries two labels fails the command. The ``pair_off_centroid`` fault (``tests/faults/pair_off_centroid.patch``) changes the generator's one-row pattern from ABBA to BABA. A copy of commit 39f72d2 with the patch applied passed ``signoff run --only drc,lvs`` on all 15 cells, and the centroid check failed ``nmos_pair_abba_f1`` by 1380 nm and ``nmos_pair_abba_f2`` by 2760 nm in x. The ``ring_gap`` fault (``tests/faults/ring_gap.patch``) drops the bottom side of every guard ring in the generator, and the ring check then fails all 14 cells that have a ring.

Comparison with the kit's PCells
--------------------------------

``make pcell-lvs`` reads every device line of the committed schematics and takes each distinct size of ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim`` and ``rhigh``. For each, ``klayout -zz`` draws the SG13_dev PCell with the same parameters, the kit's KLayout LVS deck (``run_lvs.py``) extracts its netlist, and the same deck compares our own device of that size with it, finger by finger so that ``ng`` is held as well as W and L. Our device is a bare ``Mos``, one ``Resistor`` segment, or a ``MimArray`` of one unit, whose shorted dummies the deck drops. The PCell's fingers carry no wiring, so its copy gets S, D and G labels and a gate strap beyond the diffusion before extraction, in the run folder only.

A pair passes only on the deck's match line together with a readable ``.lvsdb`` in which every circuit matches, because ``run_lvs.py`` exits 0 on a mismatch too. At commit 763264a all 15 sizes matched, in 94 s wall on two cores. In trials outside CI, wrong layouts failed the comparison: 4 fingers of 1 µm against 2 of 2 µm, L of 0.5 µm against 1 µm, G and S swapped, and an ``rhigh`` of 4.5 µm against 5 µm. The L case was run again at commit 5c5d928, where ``run_lvs.py`` exited 0 while its log and report gave the mismatch.

