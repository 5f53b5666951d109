Design review
=============

The plan was read by three reviewers before any cell was drawn (findings R1 to
R13). The change that ties the middle strips to their rails was read by one
more reviewer (T1 to T3), and a second reading of the plan raised five cases
(S1 to S5). A review of the first landing found five faults in what had been
built (L1 to L5), and the domino cells five more (D1 to D5), which one more
reviewer then read (V1 to V9). The node-group change (G1 to G4) and the drawn
latch (K1, K2) follow, with one more reviewer's reading of the tie-strip change
(U1 to U4). Repairs of the sequential characteriser and its cost cut (E1 to
E6) were read by one more reviewer (C1 to C8). Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding whose part is
not built yet says so, and its part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decks do not load the models
     - The machines export ``PDK=sky130A``. The kit's ``.spiceinit`` finds
       the PSP OSDI files through ``$PDK_ROOT/$PDK``, so an inverter deck
       stopped with "Error opening osdi lib". ngspice also took two threads.
     - high
     - The Makefile, ``.ci/run`` and ``emberkeep.spice`` export
       ``PDK=ihp-sg13g2``. ``run_deck`` copies the kit's ``.spiceinit`` beside
       each deck, refuses a deck without ``set num_threads=1``, and raises on
       any model that was not loaded. liberty-parser is in the one dependency
       list of ``pyproject.toml``.
     - ``tests/test_spice.py``: a smoke deck through the runner, and the same
       deck with ``PDK=nokit``, a wrong section or no thread setting, which
       must fail. ``tests/test_library.py``: ``ek_inv_2`` at tt through the
       characteriser's pool on two workers, every planned run counted.
       ``tests/test_characterise.py``: a netlist with an unknown model stops
       its session
   * - R2
     - pSD cannot be painted
     - Painting ``psd`` over the PMOS band erased the PMOS, because ``psd`` is
       p+ tie diffusion in the kit's Magic technology.
     - high
     - No implant is painted. Magic derives pSD when it writes GDS, and the
       template gives its edges (3.20 to 3.34 um at the bottom, at or below
       5.70 um at the top).
     - ``tests/test_wells.py`` holds pSD (14/0) and NWell (31/0) of every built
       GDS to the template and the cell's devices, with cases 0.005 um past
       and inside each edge (see L2). ``tests/test_generators.py`` allows only
       the plan's Magic types.
   * - R3
     - LEF size and origin follow the wells
     - Without ``FIXED_BBOX`` a 0.96 um cell came out of ``lef write`` as
       ``SIZE 1.740 BY 6.490``, origin 0.39, 0.22.
     - high
     - Every Tcl sets ``FIXED_BBOX`` in um before it writes GDS and LEF, and
       ``emberkeep.flow.lef`` stops on a SIZE or ORIGIN off the template.
     - ``tests/test_lef.py`` redraws a copy with a wider outline, a shifted
       origin and no outline, and expects the LEF step to stop. signoff lef
       passes on both cells.
   * - R4
     - Uncontacted middle strips break ``LU.d`` and ``LU.d1``
     - Strip cells of 7.68 um and wider failed the kit's latch-up rules.
     - high
     - The middle strips are contacted in reserved column 0 and strapped to
       the rails (S2), and tied through vertical strips to the rail strips in
       reserved columns 12, 24 and so on (T1).
     - ``signoff run signoff/template.toml``: drc passes on ``ek_strip_16``
       and ``ek_strip_48``, whose run of the kit's deck includes ``LU.d`` and
       ``LU.d1``
   * - R5
     - A hit on a local clock or reset net flips a DICE cell
     - A 20 fC hit on a shared ``GATE_B`` flipped a schematic latch whenever
       ``D`` had changed.
     - high
     - The plan splits clock, reset and data buffers. S1 shows that a split
       in two halves still fails. Not built yet.
     - ``unbuilt:cell:ek_dice_dlhq_1``, ``unbuilt:spec:upset_dlhq`` and
       ``unbuilt:spec:upset_dfrq``
   * - R6
     - The upset fault leaves a floating gate
     - A cut cross-coupling wire left a gate that settled high, and the latch
       still held 300 fC, so the fault was not caught.
     - high
     - The upset faults tie the cut gate to its off rail in generator and
       schematic alike. Not built yet.
     - ``unbuilt:fault:dice_cross_cut_upset`` and
       ``unbuilt:fault:dice_slave_cut_upset``
   * - R7
     - Characterisation overruns the CI budget
     - About 2,900 runs a corner at 0.8 to 2.2 s each gave 87 minutes against
       60.
     - high
     - 3 by 3 constraint tables, bisections from the neighbour's bracket,
       stops at 1 ps or 8 steps, time steps from the expected slew, one thread
       a run, all built in ``emberkeep.characterise``. The flip-flop's state is
       written once per sweep and its fine step kept to two windows (E6). Not
       met yet: the cost table of doc/characterisation.rst (``python
       doc/review/engine_cut.py cost``) measured 0.69 s a table point and
       1.36 s a bisection step on ``sg13g2_dfrbp_1``, down from 3.01 s and
       3.15 s, which projects 19 to 32 minutes for the first release on two
       cores against 25. ``ek_inv_2`` costs 0.10 s a point. Row
       ``unbuilt:review:R7``.
     - ``tests/test_spice.py`` and the sessions refuse a deck without one
       thread. ``tests/test_search.py`` holds the 1 ps and 8-step stops.
       ``tests/test_characterise.py`` refines a step whose guide was wrong.
       The cost table of doc/characterisation.rst
   * - R8
     - Flip-flop hits cover one clock phase
     - Hits after the rising edge only reach a slave held by the master, and
       a cut slave loop passed all 64 runs.
     - medium
     - Every flip-flop hit is made after both edges. Not built yet.
     - ``unbuilt:fault:dice_slave_cut_upset``
   * - R9
     - The precharge arc's side state
     - A footed OR4 at ss precharged in 93.8 ps with inputs falling, 111.7 ps
       with one input high and 122.2 ps with all four high.
     - medium
     - The precharge arc holds every data input high under
       ``when : "A&B&C&D"``, and ``python -m emberkeep.characterise.domino
       --r9 CELL`` checks once that it is the slowest (doc/domino.rst). On the
       extracted ``ek_dor4_foot_1`` at tt it gives 299.3 ps held, 289.4 ps
       with ``A`` alone and 273.4 ps with the inputs falling, and 321.9, 305.9
       and 279.8 ps for ``ek_dor4_fdst_1``. The held state is 3.1% to 5.2%
       slower than one input high, so signoff's 5% tolerance would miss a
       table taken with one input high at most points, and this check stands
       in.
     - ``tests/test_domino_char.py``, the R9 command on both extracted cells at
       tt and ss
   * - R10
     - The FDSTDL stack as first read never conducts
     - ``FOOT`` stayed at 0.085 to 0.13 V in evaluation, so ``N2`` stayed off.
     - medium
     - Both readings were simulated from the schematic at tt and ss (doc/domino.rst).
       In both, ``FOOT`` peaks at 53 to 55 mV in evaluation and ``N2`` carries
       only displacement charge (-0.17 fC in reading A). Both have ``N2`` on and
       ``N3`` off in precharge with an input high, but neither leaks less than
       the footed gate with the clock held (122.7 pW footed, 124.2 pW A and
       123.5 pW B at tt with ``CLK`` low), so neither behaves fully as section 3
       says, and reading A, the stack from ``DYN`` to VSS, is drawn as the
       closest to the text. ``ek_dor4_fdst_1`` is drawn in reading A. The bench figure of the
       charge through ``N2`` on the extracted cell comes with the domino benches.
     - ``python -m emberkeep.benches.fdstdl_readings``,
       ``tests/test_domino_bench.py``, signoff lvs of ``ek_dor4_fdst_1``
       against its schematic
   * - R11
     - One-site cells break Activ and pSD spacing
     - Two edge strips 0.18 um apart in one site (``Act.b`` 0.21, ``pSD.b``
       0.31).
     - medium
     - A one-site cell draws each ring as one solid band.
     - signoff drc and abutment pass on ``ek_tap_1`` and ``ek_strip_1``, alone,
       side by side in every flip and in flipped rows
   * - R12
     - The critical charge hand check is 3 times off
     - C x VDD / 2 gave 4.6 fC against 13.6 fC from the 5 ps and 50 ps
       bisection.
     - medium
     - A short pulse (0.5 ps and 2.5 ps) against C x VDD, within 1.5 times.
       Not built yet.
     - ``unbuilt:cell:ek_dice_dfrq_1``
   * - R13
     - Unity noise gain does not bind the keeper
     - A footed OR4 reached 0.94 V at tt, and at ss did not reach unity gain
       at full swing.
     - medium
     - Full swing is checked first, and a DC noise row sets the keeper. In the
       schematic keeper sweep (doc/domino.rst) full swing does not cross at ss
       from a 0.6 um keeper upward, and those points report VDD. The benches
       of the extracted cells are not written yet.
     - ``tests/test_domino_bench.py``, ``unbuilt:spec:dcn_dor4_foot`` and the
       other noise rows

Review of the strap change
--------------------------

The strap change (S2) was read against the plan by one reviewer who had no part
in it, with the kit's DRC on ``ek_inv_2``, strip cells of 2, 16 and 35 sites,
abutted and mirrored pairs, and a 35-site strip with floating pads.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each reserved column is a Metal1 wall
     - Between the ``VSS`` strap (to y = 2.30) and the ``VDD`` strap (from
       y = 2.78) a 0.16 um wire failed ``M1.b`` at 0.14 um. Signal Metal1 can
       not cross column 12 or 24 of a wide cell, only poly can. The flip-flop
       (about 35 sites) needs at least six nets across column 12, so it may
       need one or two more sites a column. This was argued, not run.
     - high
     - Fixed by a vertical tie strip in the column. Column 0 keeps its
       contacts, pads and straps. Every inner reserved column with at least
       one site right of it carries an uncontacted ptap strip from the bottom
       strip to the middle ptap strip and an ntap strip from the middle ntap
       strip to the top strip, 0.30 um wide and centred on the column like the
       edge strips, and no contact, pad or Metal1. The strips tie the middle
       strips to the rail strips, which are contacted at every site, and
       split the rings. Signal Metal1 crosses the column on every track. A
       column in a cell's last site gets nothing, because the right edge
       strip serves it. ``ek_dor4_fdst_1`` lost the straps of its column 12
       and kept 13 sites. Every generator keeps diffusion 0.21 um, gates
       0.33 um and poly 0.07 um from each tie strip (doc/template.rst).
     - ``tests/test_generators.py`` (Metal1 across column 12 on every track;
       diffusion, gates and poly at and 0.005 um inside each space on both
       sides of a vertical strip), ``tests/test_domino_layout.py`` (an FDSTDL
       cell pushed across column 12 stops), ``tests/test_ties.py`` (the strips
       of ``ek_strip_48`` cut by one grid step, without pSD or under it, an
       unstrapped contact in column 12, rail-strip contacts missing or off
       their rail), ``tests/test_rings.py`` (one ring per section),
       ``tests/test_wells.py``, ``tests/test_template.py``.
       ``signoff run signoff/template.toml`` passes with ``LU.d`` and
       ``LU.d1`` clean on ``ek_strip_48``, and ``signoff run
       signoff/ember_keep.toml --only drc,abutment,lvs,lef,pex`` passes on
       the library cells. ``make klvs`` matches ``ek_inv_2`` and both OR4
       cells, with ``ek_tap_1`` its listed miss
   * - T2
     - A source merged with a strap is wide Metal1 at the side
     - In ``ek_inv_2`` the ``VDD`` source and strap made one shape 0.73 um
       wide at 0.09 um from the side. A neighbour's wire 0.09 um inside its
       own edge failed ``M1.e`` (0.22 um from Metal1 over 0.30 um wide).
     - medium
     - Sources no longer merge with the strap. Every generator checks that no
       Metal1 comes within 0.09 um of the side, and no Metal1 wider than
       0.30 um within 0.22 um of it.
     - ``tests/test_generators.py`` (cases 0.005 um inside each clearance, a
       strap merged with a source)
   * - T3
     - The inverter breaks ``M1.b`` for wide NMOS
     - The input column sits over the left source. From 1.01 um of NMOS width
       the source Metal1 rose within 0.14 um of the gate pad.
     - low
     - Diffusion contacts keep ``M1.b`` from the gate pads, and source wires
       end flush with their last contact.
     - ``tests/test_generators.py`` draws the inverter at the full band
       width, at 1.01 um and at its narrowest, and Magic's own DRC finds
       nothing in any of them

The reviewer also confirmed the case behind S2: the kit's latch-up rules grow
6 um of diffusion from any contact and never ask which net it is on, so a
35-site strip with floating pads passed ``LU.d`` and ``LU.d1`` while the tie
check flagged all three of its middle ptap contacts. The reviewer noted that the
kit's technology LEF makes Metal1 a horizontal routing layer, so the block
script must route signals from Metal2 up, because the straps cut Metal1 in
every cell. ``block/pnr.tcl`` routes signals on Metal2 to Metal5, and the routed
hit-OR block holds no Metal1 wire (doc/block.rst).

Second review
-------------

The second reading of the plan was done on paper. We ran the shortest
schematic simulation that shows each case, at tt, and the study is
doc/review/second_review.rst (``python doc/review/second_review.py``, 215
ngspice runs). Its figures belong to the schematics, not to drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A hit on one half of a two-way split local clock flips a DICE latch
     - Held, in one stored state only (0101 with the ring as drawn, 1010 with
       it reversed). A 30 fC hit on any net of either half flipped the latch,
       4 of 4 runs in the failing state. One inverter pair per node held every
       hit up to 300 fC. R5's fix is therefore not enough, and the reference
       latch of the upset faults (R6) must be the four-way one.
     - high
     - Each storage node gets its own local clock and reset buffers from the
       pin, four per DICE stage, and the outputs of those buffers join the
       sensitive pairs. The latch has a clock pair and a data path per node
       (``schematics/ek_dice_dlhq_1.cdl``), and its four groups stand in
       ``tech/hardening.toml``. The flip-flop is not drawn yet.
     - ``tests/test_dice_schematic.py`` (the groups of the schematic), the
       chained single-node runs of doc/dice_latch.rst (every buffer net hit,
       0 flips at 30 and 300 fC on the schematic), and the ``spacing`` bench
       of ``signoff run`` on the layout; ``unbuilt:review:S1`` for the
       flip-flop
   * - S2
     - Middle-strip pads are not joined to the supplies
     - Held. A 35-site strip with floating pads passed the kit's ``LU.d`` and
       ``LU.d1``, because the deck grows 6 um of diffusion from any contact,
       whatever its net (run by the reviewer of the fix).
     - high
     - Fixed. A Metal1 strap in every reserved column joins each middle-strip
       pad to its rail (doc/template.rst). T1 to T3 above are the review of
       this change. Since T1 only column 0 has pads and straps, and the inner
       reserved columns tie the middle strips through vertical strips to the
       contacted rail strips.
     - ``tests/test_ties.py`` (connectivity without tie diffusion, every built
       cell, straps cut in copies), and the ``strap_cut`` fault of
       ``signoff/ember_keep.toml``
   * - S3
     - A domino input that falls after ``CLK`` rises leaves a false hit on
       ``X``
     - Held. With ``A`` falling 200 ps after ``CLK`` rises, ``X`` stays at
       1.200 V until ``CLK`` falls. At 96.6 ps slews and 10 fF, ``DYN`` stays
       above 90% of VDD only while ``A`` falls no later than 77 ps after
       ``CLK`` rises.
     - high
     - Domino cells get a non-sequential constraint from falling inputs to
       rising ``CLK`` in Liberty, and their Verilog holds ``X`` high until
       ``CLK`` falls once any input was high during evaluation. The hit-OR
       block's timing must hold it for the latch outputs that feed the
       domino gates. Not built yet.
     - ``unbuilt:review:S3``
   * - S4
     - Adjacent DICE nodes are sensitive pairs too
     - Held. Each adjacent pair hit together flipped the latch at 5.1 to
       5.2 fC in one stored state, below the listed pairs (11 to 14 fC). No
       single node flipped at 1000 fC.
     - high
     - All six pairs of a stage's four nodes are sensitive pairs, in the
       spacing list and the pair critical charge runs. In the latch every net
       of one group pairs with every net of another (121 pairs), and the
       least measured spacing is 2.000 um. The pair critical charge runs come
       with the study, and the flip-flop is not drawn yet.
     - row ``pair_spacing_dlhq`` of ``signoff run`` (the ``spacing`` bench),
       ``tests/test_spacing.py``, and
       ``tests/test_dice_layout.py::test_spacing_by_hand_equals_the_measured_one``;
       ``unbuilt:review:S4`` for the flip-flop
   * - S5
     - Reset with ``CLK`` low and ``D`` high draws static current
     - Held, at less current than claimed. The master stage drew 251 uA (47
       to 78 uA per node with minimum reset devices), and the nodes stayed
       near the data value. With ``D`` low there was no current.
     - medium
     - The master's data buffers drive the reset value while ``RESET_B`` is
       low, each gated by its own node's reset net. This left 0.03 uA in the
       study. Not built yet.
     - ``unbuilt:review:S5``

Review of the first landing
---------------------------

The review read what had landed with issue 2 and tried each suspect on a copy
of main: a supply bench on the strip cells, pSD edited out of copies of the
built ``ek_inv_2.gds``, an edge strip cut out of it, and made-up rows in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The row ``template:logic`` was not true
     - It blamed signoff for judging nothing in cells without outputs. With
       ``bench`` and ``reason`` and a deck that prints the current from VDD,
       the logic item of ``ek_strip_1`` passed, and the other strip cells were
       refused only because the deck did not hold them.
     - medium
     - ``ek_tap_1`` and the strip cells carry ``bench = "supply"`` and a
       reason. ``benches/supply.sp`` and ``benches/supply_template.sp`` print
       each cell's current from VDD and its VDD to VSS capacitance, and
       ``supply_strip_1``, ``supply_strip_2`` and ``supply_strip_16`` in
       ``signoff/template.toml`` bind the current with the limit of
       ``supply_tap``. ``template:logic`` is removed.
     - ``signoff run signoff/template.toml`` passes logic and spec.
       ``signoff run signoff/ember_keep.toml`` passes ``supply_tap`` at tt and
       ss. ``tests/test_supply.py``: each capacitance against the sum of the
       netlist's VDD to VSS capacitors, and a strip copy with 1 Mohm from VDD to
       VSS (``tests/cases/supply``) above the limit at both corners
   * - L2
     - The pSD check could not fail when pSD was missing
     - On copies of ``ek_inv_2.gds``, no problem with all pSD deleted, with the
       PMOS pSD deleted, or with pSD over the whole NMOS band. Replacing both
       right-edge conditions of ``check_psd`` with ``if False`` left
       ``tests/test_wells.py`` passing.
     - high
     - ``emberkeep.checks.wells`` requires the ptap ring pSD exactly at the
       strips grown by 0.03 um, outer and hole edges, and a pSD piece around
       each PMOS device, bounded outside by the template window and inside by
       its Activ grown by ``pSD.c``. pSD over NMOS Activ, over the ntap strips
       or over no device is a problem.
     - ``tests/test_wells.py``: every bounded edge 0.005 um past and inside its
       limit, both right-edge conditions included, and the three copies of
       ``ek_inv_2.gds`` above. Each condition of the check was switched off in
       turn on a scratch copy, and each time a test failed.
   * - L3
     - Nothing checked the closed tie rings
     - Cutting the left edge strip (pSD and Activ) out of ``ek_inv_2`` opened
       the NMOS ring, and both the wells and the tie checks found nothing.
     - high
     - ``emberkeep.checks.rings`` requires each NMOS, with its whole Activ
       piece, inside a hole of the p+ tie diffusion and each PMOS inside a hole
       of the n+ tie, and in cells of more than one site the template's device
       bands as well. A one-site cell may hold no device.
     - ``tests/test_rings.py``: every built cell, edge and middle strips cut,
       a cut of 0.005 um, devices 0.005 um inside each hole edge and 0.005 um
       into the ring on all four sides, devices in the wrong ring. The
       ``ring_open`` fault of ``signoff/ember_keep.toml``.
   * - L4
     - The pending rows were never checked against the project
     - ``pending.problems()`` accepted ``unbuilt:cell:ek_no_such_cell``, a pair
       of rows for a spec row that does not exist, and a cell with
       ``built = false`` in ``[library]``. ``emberkeep.klvs`` accepted a
       ``klvs:`` row for a cell outside the library.
     - medium
     - Every ``unbuilt:`` row must name a cell of ``cells.toml``, a spec row,
       a fault planned in ``cells.toml`` and not yet a ``[[fault]]``, a finding
       of this document or a corner not yet configured. ``NAME:spec:ROW`` rows
       must name a row of their configuration. A ``klvs:`` row must name a
       library cell, in the pending check and in ``emberkeep.checks.klvs``.
     - ``tests/test_pending.py`` (one made-up row of each kind) and
       ``tests/test_klvs.py``
   * - L5
     - The tap LVS test passed whatever the verdict, and a wheel was committed
     - ``test_tap_cell_gets_a_verdict`` asserted ``matched or detail``, and the
       mismatch detail is never empty. A lint wheel stood at the repository's
       root, though nothing imports it.
     - low
     - The test asserts the verdict that ``signoff/pending`` expects: a
       mismatch while ``klvs:ek_tap_1`` stands, a match once it is gone. The
       wheel is removed.
     - ``tests/test_klvs.py``

Domino cells
------------

Drawing and characterising the two OR4 cells turned up these faults in our own
tools and rules. Each was found by a run on the cells, and each row names the
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's KLayout LVS makes a label on an inner node a pin
     - With ``DYN`` and ``FOOT`` labelled, the deck's log said the cells
       match, but ``emberkeep.checks.klvs`` reported "ports without a
       counterpart: DYN, FOOT", so every cell with labelled nodes, the DICE
       cells included, would fail.
     - medium
     - A layout pin with no schematic pin passes only when its net matches
       the schematic's inner net of the same name, which is no port there. A
       label on another net, or a schematic port left unpaired, still fails.
     - ``tests/test_klvs.py`` (``inner_label``, ``misplaced_label`` and
       ``port_unpaired`` reports); both OR4 cells match in
       ``python -m emberkeep.checks.klvs``
   * - D2
     - Magic's LEF gives a pin its Metal2
     - The Metal2 hop of ``CLK`` in ``ek_dor4_fdst_1`` came out as Metal2 pin
       geometry, though the template puts pins on Metal1 only and Metal2 of a
       cell under ``OBS``.
     - low
     - ``emberkeep.flow.lef`` moves every pin's Metal2 and Via1 rectangles
       into the ``OBS`` block.
     - ``tests/test_lef.py`` (a raw LEF with and without an ``OBS`` block,
       and the built FDSTDL LEF)
   * - D3
     - A cell over 12 sites holds an inner reserved column
     - The first FDSTDL layout was 15 sites wide, and its ``X`` run crossed
       the straps of column 12 (``M1.b`` in Magic's DRC), which is T1. The
       chosen sizes need at least 13 sites for that cell.
     - high
     - The NMOS devices share one chain, and the FDSTDL cell keeps its
       devices and Metal1 left of column 12, so its outline is 13 sites. Since
       T1 its last site holds no strap, and the generators refuse device
       diffusion, gates or poly near the vertical strips of an inner column
       instead of Metal1 in it.
     - ``tests/test_domino_layout.py`` (legs too narrow for the FDSTDL cell
       to fit left of column 12)
   * - D4
     - The keeper is not the weakest that meets the rows
     - A 0.15 um keeper of 2.0 um length also meets every row (0.308 V DC
       noise at ss), and is weaker than the drawn 0.15/0.5 um keeper.
     - low
     - Not changed. Past L = 0.4 to 0.5 um the keeper's gate loads ``X``, so
       tpHH and power rise again, and the 2.0 um keeper keeps only 8 mV of the
       DC noise row at ss. Both cells would hold a 2.0 um keeper at their
       present width. The keeper is the weakest that meets the rows among
       keepers of at most 0.5 um length, doc/domino.rst says so, and the row
       ``unbuilt:review:D4`` stands in ``signoff/pending``.
     - ``python -m emberkeep.benches.keeper_sweep`` (doc/domino.rst, keeper
       sweep)
   * - D5
     - ``make lib`` took the domino cells for combinational ones
     - With the OR4 cells in the library and no domino path, the
       characteriser planned 7,776 runs of every side state and stopped after
       638 s, when ``A`` falling with ``CLK`` high left ``X`` high.
     - medium
     - Cells of the domino families take ``characterise/domino.py``, whose
       arcs follow the plan's domino row, and a domino cell whose function is
       not a clocked OR stops the build.
     - ``tests/test_domino_char.py``; ``make lib`` on both cells (2,146 runs
       in 97 s on 8 workers)

Review of the domino cells
--------------------------

One reviewer who had no part in the domino work read the change against the
plan and the issue, re-ran its figures and signoff's checks in a clone of its
own, and tried each suspect with a run. The figures it re-ran (R9, the chosen
keeper's DC noise, noise gain and hold, the Liberty and Verilog) came out the
same. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - D4 gave row width as a reason against longer keepers
     - Keepers of 1.5 and 2.0 um length drew both cells at their present
       width, clean in Magic's DRC.
     - medium
     - The reason is dropped from D4, doc/domino.rst and the keeper sweep.
       The length cap rests on delay, power and the DC noise margin, and D4
       stays open.
     - ``unbuilt:review:D4``
   * - V2
     - The generator failed at unequal stack widths and narrow legs, and
       three spacing rules were never reached
     - Every FDSTDL case with ``n2`` unlike ``n3`` stopped in reserved column
       12. Removing the notch rules across ``MID`` or the footer pad's
       ``Gat.b`` left every layout test passing.
     - medium
     - The stack takes one width and a different pair stops the generator
       with its parameters named. The notch code across ``MID`` is gone. The
       footer's pad track is chosen clear of its left neighbour, and both pad
       rows are checked for ``Gat.b``. doc/domino.rst gives the legs' least
       width (0.58 um) for the FDSTDL cell.
     - ``tests/test_domino_layout.py`` (unequal stack, pad rows just past and
       at ``Gat.b`` in either order, legs too narrow)
   * - V3
     - The tpHH second source allowed 10%
     - A target at 60% of VDD gave 142.5 ps against 131.7 ps, and the test
       still passed.
     - medium
     - The tolerance is 1%, as in the characteriser's second sources.
     - ``tests/test_domino_bench.py``
   * - V4
     - The reading decision used standby power, not the plan's leakage
     - With the clock held low, the footed gate leaks 122.7 pW and readings A
       and B 124.2 and 123.5 pW at tt.
     - low
     - The script decides on leakage with the clock held low and high, and now
       reports that neither reading behaves fully as section 3 says. Reading A
       is drawn as before. R10 and doc/domino.rst say so.
     - ``tests/test_domino_bench.py`` (lower and higher leakage in each
       reading, and one of each)
   * - V5
     - The speed beside ``sg13g2_or4_1`` was a schematic figure
     - The committed Liberty gives 139.7 to 143.6 ps at tt against the kit's
       180.1 ps, 20% to 23% faster, not 26% to 28%.
     - low
     - doc/domino.rst gives both figures and names their sources.
     -
   * - V6
     - The precharge sizing target is missed after extraction
     - With ``A`` alone held high, the extracted FDSTDL cell takes 309.0 ps at
       tt and 476.7 ps at ss against 0.3 and 0.45 ns.
     - low
     - Not resized. doc/domino.rst states the target as a schematic one and
       gives the extracted figures.
     - the R9 command
   * - V7
     - D3 claimed that every generator refuses Metal1 in a reserved column
     - The strip and tap generators do not call ``check_metal1``, and
       ``tests/test_generators.py`` has no such case.
     - low
     - D3 now names the inverter and domino generators and their test.
     -
   * - V8
     - R9 said signoff would not see a table taken with one input high
     - For the FDSTDL cell at tt the held state is 5.2% slower, past the 5%
       tolerance.
     - low
     - Reworded: signoff would miss it at most points.
     -
   * - V9
     - Two small errors in the notes
     - ``CLK``'s pad is two tracks past ``D``'s, not on the next track, and
       the block's route length was from an earlier run.
     - low
     - Both corrected from the current run.
     -

The reviewer also suspected, without a run, that the domino Verilog had no
delay for ``CLK`` to ``X`` with two or more inputs high. It had none, so the
Verilog writer now adds an ``ifnone`` path with the slowest delay of each edge
wherever every path of a pin pair has a condition (``tests/test_verilog.py``).

Node groups and the drawn latch
-------------------------------

The node-group change of the plan was read by one reviewer before the latch
was built (G1 to G4 in the plan's review). Drawing the latch decided T1 and
turned up one more finding (K1).

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The upset benches no longer fit the CI budget
     - One schematic run per hit made 30 minutes on two cores for the clean
       test alone.
     - high
     - Hits of one state, charge and corner are chained in one run with a
       fresh write after any flip. Timed on the schematic and on the
       extracted latch (doc/dice_latch.rst, chained single-node run). The
       upset bench itself is not written yet.
     - ``python -m emberkeep.benches.upset``; ``ember_keep:spec:upset_dlhq``
       in ``signoff/pending``
   * - G2
     - A datasheet with every net pair cannot fit one page
     - The latch has 121 cross-group net pairs with a group per node and the
       buffer middle nets.
     - medium
     - The spacing command writes the least pair of each two groups in a short
       report and every net pair in ``doc/hardening.rst``, which ``make views``
       commits and the ``rebuilt`` check compares with a fresh run.
     - ``tests/test_spacing.py`` (report and pair files), ``rebuilt`` of
       ``signoff run``
   * - G3
     - Nothing checks the domino input constraint
     - ``signoff`` does not simulate non-sequential constraints.
     - medium
     - Not built yet.
     - ``unbuilt:review:S3``
   * - G4
     - The latch data path gives all four nodes the same polarity
     - One inverter from ``D`` per node writes ``!D`` into ``X1`` and ``X3``,
       which need ``D``.
     - low
     - ``X2`` and ``X4`` take one inverter, ``X1`` and ``X3`` a buffer whose
       middle net ``DBn`` is in the node's group. The layout places ``DB1`` and
       ``DB3`` inside their groups, and the spacing bench measures them.
     - ``tests/test_dice_schematic.py`` (``X1`` fed by one inverter fails),
       the write check of ``python -m emberkeep.benches.dice_sizing``, and
       ``tests/test_dice_layout.py::test_groups_must_match_the_hardening_rules``
   * - K1
     - The latch is 6.7 times the kit's latch
     - 73 sites (206.04 um2) against ``sg13g2_dlhq_1`` (30.8 um2); the plan
       expected 40 to 50 sites. Every device is at its least width.
     - medium
     - None yet. The 2.0 um between groups, one drain per Metal2 track and the
       wider gaps next to foreign pad stubs set the width (doc/dice_latch.rst,
       area). Two gate columns per drain track or shared runs within a group
       would shrink it; neither was tried.
     - README area table
   * - K2
     - The drawn latch is 60% slower than its schematic
     - ``GATE`` to ``Q`` at 23.4 fF and 96.6 ps: 490 ps on the extracted
       latch against 308 to 313 ps on the schematic at tt, 782 to 792 ps
       against 470 to 488 ps at ss. ``X1`` carries 16.8 fF of wire, 6.9 fF of
       it to ``D``, and ``X4`` 14.3 fF, 5.5 fF of it to ``GATE``, because the
       node nets and the pins share the length of the cell on neighbouring
       runs.
     - low
     - None yet. The skew (0.1% at tt, 1.3% at ss) and the write at ss hold on
       the extracted latch, and no hit of the chained runs flips it. A shorter
       cell (K1) or runs that keep ``D`` and ``GATE`` away from ``X1`` and
       ``X4`` would shorten the delay.
     - ``python -m emberkeep.benches.dice_sizing --netlist extracted``
       (doc/dice_latch.rst, extracted latch)

Review of the tie-strip change
------------------------------

One reviewer who had no part in the change read the vertical tie strips of
the inner reserved columns (T1) against the plan, with the latch as the first
cell to use them. The reviewer ran the kit's DRC with its latch-up rules on
strip cells of 2 to 40, 50, 62, 74 and 144 sites and on hand-built rows of
mixed widths and flips (clean), both LVS decks on the library cells (matched),
our ties, rings and wells checks on mutated strip cells, and a small OpenROAD
flow around one latch. The effect of tying the middle strips through diffusion
on single-event hardening was argued, not run. The four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The latch's ``Q`` could not be reached by a block router
     - ``Q`` was a Metal1 bar on its own drain column's track. The LEF gives
       every Metal2 of a cell as ``OBS``, so no Via1 could land on the pin:
       OpenROAD's ``detailed_route`` stopped with ``DRT-0073 No access point
       for u0/Q``. signoff's lef check passed it.
     - high
     - Every pin of the latch stands on a track of its own after the last
       device, kept free of Metal2, and ``check_pins`` refuses in every
       generator a pin without a track crossing whose Via1 keeps ``Mn.b`` from
       the cell's Metal2. The latch grew from 72 to 73 sites. The same OpenROAD
       flow then routed ``D``, ``GATE`` and ``Q`` with no DRC report lines.
     - ``tests/test_dice_layout.py::test_pin_under_a_metal2_blockage_is_refused``
       (0.210 um passes, 0.205 um fails)
   * - U2
     - Every cell of 12k + 2 sites failed our wells check
     - The strip of column sites - 2 stood 0.72 um from the right edge strip,
       and Magic fills pSD gaps of 0.37 um or less, so the wells check found
       one pSD hole too few on 14, 26 and 38 sites. The kit's DRC was clean.
     - medium
     - An inner column carries strips only with two sites right of it
       (``inner_strip_sites_right = 2``), and the template loader refuses a
       rule that would leave a pSD gap Magic fills. No committed cell changed.
     - ``tests/test_template.py`` (the Magic run that fills 0.370 um and
       leaves 0.375 um open), ``tests/test_wells.py``
   * - U3
     - The template's sign-off cells missed the new edge cases
     - A width of 12k + 1 sites leaves 6.0 um of middle strip after the last
       inner strip, and 12k + 2 sites now 6.48 um. Neither was held by
       ``signoff/template.toml``.
     - low
     - Strip cells ``ek_strip_25`` and ``ek_strip_26`` joined the template's
       sign-off and its strip block. The kit's ``LU.d`` and ``LU.d1`` find
       nothing on them.
     - ``signoff run signoff/template.toml``
   * - U4
     - A missing inner strip passed the rings check
     - The rings check took its bands from the template, so ``ek_strip_48``
       with the strips of column 24 removed passed rings and wells, and only
       ties failed.
     - low
     - The bands either side of an inner reserved column must lie in
       different holes of the ring.
     - ``tests/test_rings.py`` (a copy of ``ek_strip_48`` with one inner strip
       removed)

Sequential engine repairs
-------------------------

A review of the sequential characteriser found that its tests could not tell
a right criterion from a wrong one and that parts of it never ran in pytest
(E1 to E5). The cost cut of R7 came with them (E6). Each fix was tried
against the one-line change that showed the fault, on a copy.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The setup test could not tell the 10% criterion from a 100% one
     - ``tests/test_sequential.py`` accepted a setup of ``sg13g2_dfrbp_1``
       between 56 and 225 ps, and criteria of 10%, 30% and 100% gave 167.6,
       133.1 and 113.4 ps. Two of its asserts probed the bracket ends again,
       and its one point had equal slews, where the ramp terms of the offset
       cancel.
     - medium
     - The test searches the setup of a rising ``D`` at 0.3294 ns on ``D``
       and 0.0186 ns on ``CLK`` from the default bracket and holds it at
       285.08 ps within 3 ps. The 30% and 100% criteria give 250.3 and
       229.5 ps there. The figure is the same before and after the cost cut.
     - ``test_setup_at_unequal_slews_holds_its_figure``. ``MARGIN = 0.30``
       in ``search.py`` fails it, and so does the constrained ramp's half
       added instead of taken away in ``Probe.times``.
   * - E2
     - Hold, recovery, removal, the assembly and the preparation guard never
       ran in pytest
     - ``check_preparation`` returning at once left every test passing.
     - medium
     - Each of hold (both edges), recovery and removal is searched on a
       1 by 1 grid at 0.0186 ns and held within 3 ps of its figure (-14.79,
       -29.58, 172.54 and -113.38 ps). ``build_cell`` takes made-up results
       and must put each in its arc, the holds and removal negated. The guard
       is tried 1 ps inside and 1 ps past its limit for every check.
     - ``test_check_on_a_one_point_grid_holds_its_figure``,
       ``test_build_cell_puts_every_result_in_its_arc``,
       ``test_preparation_must_exceed_every_constraint_by_half`` (six fail
       with the guard returning at once)
   * - E3
     - A failed job surfaced only when the whole pool had ended
     - ``run_jobs`` took each job's result inside the executor's block,
       whose exit waits for every queued job.
     - medium
     - The pool waits for the first exception, cancels every job not yet
       started, lets running ones finish and raises the first error with
       its job's label.
     - ``tests/test_pool.py``: 40 jobs on 2 workers, the first failing, start
       at most 3. The old loop started all 40.
   * - E4
     - The flip-flop's leakage counted VDD only
     - Combinational cells count the power of every source, inputs included,
       as doc/characterisation.rst defines it. The flip-flop took the mean
       VDD current of a transient run.
     - low
     - Leakage of each state is taken from an operating point whose guesses
       are the written state's levels, and counts every source. The 12
       states of ``sg13g2_dfrbp_1`` at tt, 406 to 565 pW before, are 432 to
       592 pW now.
     - ``test_leakage_counts_every_source_at_its_level`` (fails with VDD
       alone)
   * - E5
     - Pin capacitance was read by grid index
     - ``CAPACITANCE_POINT = (1, 1)`` read the kit's inverter grid at
       0.0468 pF, not the documented 0.0234 pF.
     - low
     - The point is named by value (0.0966 ns, 0.0234 pF) for every cell
       type. A grid that lacks it gets a sweep of that point alone for each
       side state, and a grid without it and without that sweep fails.
     - ``tests/test_characterise.py`` (the point at other indices, a kit-like
       grid, a missing sweep), ``tests/test_reference.py``. Indexing at
       ``(1, 1)`` fails five of them.
   * - E6
     - The sequential engine spent its time in the preparation and the fine
       step
     - A flip-flop table point cost 3.01 s and a bisection step 3.15 s on one
       worker, because each run carried its preparation and took a step below
       1 ps from start to end.
     - high
     - The state is written once per sweep and held for the operating point
       of every run, and the fine step is kept to a drive window and an edge
       window, with 10 ps elsewhere, where that takes fewer steps. A table
       point now costs 0.69 s and a bisection step 1.36 s. The tables of
       ``sg13g2_dfrbp_1`` at tt moved by at most 0.56% and the constraints by
       at most 2.9 ps (none at the one-point grids). The projection fell from
       48 to 89 minutes to 19 to 32 minutes against 25, so R7 stays open.
     - doc/characterisation.rst (Cost), ``doc/review/engine_cut.py``,
       ``tests/test_windows.py``

Review of the engine change
---------------------------

One reviewer who had no part in the cost cut read it against the plan at an
early commit of the change, ran the old engine, the new one and the new one
with the fine step throughout on ``sg13g2_dfrbp_1`` (delay tables at tt and ss,
all six constraints, leakage at tt, ss and ff, pin capacitance, single probes
and the ``.ic`` hold), and read the pool and the capacitance point. Its
findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 25 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tests still tested the removed engine
     - At the commit the reviewer read, 23 tests of ``tests/test_sequential.py`` used
       the preparation inside each run, and nothing tested the written state,
       the held deck lines, the probe windows or the new leakage.
     - high
     - The tests were rewritten for the written state, and the written state,
       its held levels, the deck lines, the windows and the leakage of every
       source each have tests of their own.
     - ``tests/test_sequential.py``, ``tests/test_windows.py``
   * - C2
     - A probe's drive window bounded nothing at slow constrained slews
     - The window ran from the first input edge, so a 2.5 ns ramp spread its
       200 breakpoints 22 ps apart. The setup of a rising ``D`` at 2.5074 ns
       on ``D`` and 0.0186 ns on ``CLK`` came out 655.54 ps against 659.50 ps
       at the fine step throughout.
     - medium
     - The drive window opens 300 ps before the clock's 50% crossing, or at
       the start of a constrained edge of at most 300 ps, and runs to the edge
       window. A window whose breakpoints would stand the coarse step apart
       takes none, and the coarse step is 10 ps. Searched to 0.25 ps, that
       setup is 655.78 ps with both this engine and the old one, and the hold
       of a rising ``D`` at 2.5074 ns on ``D`` and 0.3294 ns on ``CLK``, the
       worst point found, 273.35 ps against 271.36 ps (5 ps apart with a 20 ps
       coarse step).
     - The full comparison of doc/characterisation.rst (Cost), run by
       ``doc/review/engine_cut.py``. No pytest holds a slow-slew constraint.
   * - C3
     - The first window of a point without a forecast lands late
     - ``guide`` gives a span that holds the input slew, and a probe's
       reference a fixed 200 ps, so those points take a second run.
     - low
     - None. It costs a run at the first points of a table and never a wrong
       figure, and the runs are in the cost figures.
     - ``test_an_edge_outside_its_window_is_run_again_with_the_window_on_it``
   * - C4
     - An edge outside its window was taken on the last attempt
     - A point still outside its window after every retry was returned. The
       tests passed with only the 80% crossing checked, and with the window's
       share of the forecast delay left out.
     - low
     - The last attempt raises. Tests place one crossing inside the window
       and one outside, each way round, and hold the window's reach.
     - ``test_an_edge_that_never_falls_in_its_window_fails``,
       ``test_either_crossing_outside_the_window_runs_the_point_again``,
       ``test_edge_window_reaches_a_tenth_of_the_forecast_delay_past_two_slews``
       (each fails on its mutation)
   * - C5
     - Leakage now holds the inputs' power
     - The VDD part came within 1.1% of the old 10 us mean (559.87 against
       565.33 pW in one state), and the held inputs add 11 to 33 pW each at
       tt and up to 333 pW at ff, so ``cell_leakage_power`` of
       ``sg13g2_dfrbp_1`` rose 8% at tt and 21% at ff.
     - low
     - Intended (E4). The definition is in doc/characterisation.rst.
     - ``test_leakage_counts_every_source_at_its_level``
   * - C6
     - The held state keeps the write's coupling
     - Every run starts with ``net7`` at 1.37 V and ``net9`` at -0.215 V, where
       an operating point puts 1.158 V and 0.046 V.
     - low
     - None. The state is the one 1 ns after the write, as the old engine's
       runs had it at least 1.2 ns after their own, and doc/characterisation.rst
       says so. Leakage takes the operating point.
     - ``test_a_held_run_starts_from_every_written_level`` (fails when the
       levels are only guesses)
   * - C7
     - Writes are not counted as runs
     - About 44 write sessions a corner are missing from the printed count.
     - low
     - None. A write's time is charged to the runs of its sweep, so the mean
       run times and the projection hold it.
     - The cost table of doc/characterisation.rst
   * - C8
     - The documents described the old engine
     - doc/characterisation.rst gave the old step rule, the preparation in
       every run, leakage from a transient run and the old cost. The plan's
       Characterisation section says that the largest step follows the expected
       output slew.
     - medium
     - doc/characterisation.rst describes the written state, the windows, the
       leakage and the new cost. The plan's sentence is left to its owner: the
       step still follows the expected output slew inside the windows.
     - Reading
