Routed block
============

OpenROAD places and routes the row cells in a small block, ``hit_or16``, at every
``make``, and signoff checks its GDS in the kit's DRC and LVS. The netlist,
``block/hit_or16.v``, is written by hand and follows the hit-OR tree of the pixel
chip. Sixteen hit inputs are captured by latches, four ``ek_dor4_fdst_1`` gates
combine them in groups of four, one ``ek_dor4_foot_1`` combines those, and a
flip-flop registers the result, which ``ek_inv_2`` drives to the output pin. One
``ek_inv_2`` makes the domino clock ``dclk`` from ``clk``, as in the plan. Until
the latch and the flip-flop are drawn, ``ek_inv_2`` stands in for each of them,
and each stand-in is marked in the netlist with the cell and pins that will
replace it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Stands for
   * - ``hit[15:0]``
     - input
     - the pixels' hit flags
   * - ``clk``
     - input
     - the domino and register clock, routed as a signal net until
       ``ek_clkbuf_4`` exists
   * - ``hit_or``
     - output
     - the registered OR of the sixteen hits

Flow
----

``make block`` runs ``python -m emberkeep.flow.block``, which starts OpenROAD on
``block/pnr.tcl`` and then merges the GDS. The views come from the signoff
configuration: the cell LEFs in ``lef/``, the tt Liberty in ``lib/`` and the GDS
in ``build/gds/``.

- The technology LEF is the kit's (``libs.ref/sg13g2_stdcell/lef``), then
  ``lef/ek_site.lef`` and the cell LEFs.
- The core is square at 35% utilisation of the logic cells, a whole number of
  sites wide and of rows high. Its corner lies 21 sites and 2 rows from the die's
  origin, so ``lef/ek_tracks.tcl`` puts the vertical tracks on the site centres.
- ``ek_tap_1`` ends every row on both sides (``place_endcaps``) and fills every
  gap after detailed placement (``filler_placement``).
- Supply: Metal1 rails along the rows (``-followpins``, 0.44 um), Metal4 straps
  1.2 um wide every 14.4 um and Metal5 straps 1.2 um wide every 11.76 um. The
  Metal5 straps are the block's ``VDD`` and ``VSS`` pins.
- Signals route on Metal2 to Metal5. Metal1 is left out, because the supply straps
  of every cell's reserved column 0 cut it.
- Global placement, detailed placement, global routing with 50 congestion
  iterations, and detailed routing with 20 iterations and seed 42. The detailed
  router's count of violations must be zero or the step fails.
- KLayout merges the cell GDS into the routed DEF with the flow's
  ``$FLOW_HOME/util/def2stream.py``, called where it lies, with the kit's layer
  map and a copy of the kit's KLayout technology that lists our LEF files
  (``build/block/klayout.lyt``). A merge that reports an error fails.

Everything lands in ``build/block``: ``6_final.odb``, ``6_final.def``,
``6_final.v``, ``6_final.gds``, the logs and ``report.txt``. ``signoff run
signoff/ember_keep.toml`` judges the block in its ``routed`` check: every row
cell is used as now drawn, and the GDS passes the kit's DRC and LVS.

Results
-------

From ``build/block/report.txt`` of ``python -m emberkeep.flow.block`` on the
working machine, with the OR4 cells in the netlist and their Liberty in
``lib/``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 57.12 by 64.68 um (3,695 um2)
   * - Core
     - 36.96 by 41.16 um (1,521 um2), 7 rows
   * - Cells
     - 4 ``ek_dor4_fdst_1``, 1 ``ek_dor4_foot_1``, 19 ``ek_inv_2`` and 380
       ``ek_tap_1``
   * - Utilisation
     - 29.5% (449 um2 of logic cells); the taps fill the other 70.5%
   * - Signal nets
     - 41, with 823.7 um of detailed route
   * - Route violations
     - 0
   * - Run time
     - OpenROAD 6.6 s, GDS merge 3.1 s
   * - signoff ``routed``
     - passed (``signoff run signoff/ember_keep.toml --only routed``): every
       row cell used as drawn, and no DRC violation or LVS mismatch

The run repeats: two runs give the same DEF apart from its date
(``tests/test_block.py``). signoff notes that the block's timing, antennas and
density are not judged in this check, and we do not judge them yet either.

Flipped rows and one-site gaps
------------------------------

Placement leaves gaps of every size, but a particular case is not promised, so two
placements by hand cover the cases that matter for abutment. Each is sourced by
``block/pnr.tcl`` in place of the placers (``--place`` of
``emberkeep.flow.block``) and lists one ``place_at NAME ROW SITE ORIENTATION``
per cell. The rows are then filled and routed as usual.

.. list-table::
   :header-rows: 1

   * - Case
     - Cells
     - Judged by
   * - ``tests/cases/block/gap.v`` and ``gap_place.tcl``
     - six ``ek_inv_2`` in a chain and one of each OR4 cell. Row 0 (N) holds an
       N and an FN inverter with one site between them and the footed OR4 (FN)
       one site after, row 1 (FS) an FS and an S inverter with one site between
       and the FDSTDL OR4 (FS) one site after, row 2 two inverters abutted.
       ``ek_tap_1`` fills the gaps.
     - ``tests/test_block.py`` places and routes it into
       ``build/test_block/gap`` and runs ``signoff run signoff/ember_keep.toml
       --only routed -D block=test_block/gap``. DRC and LVS must pass.
   * - ``tests/cases/template/strips.v`` and ``strips_place.tcl``
     - the strip cells of 16 and 2 sites in the same pattern, and in row 3 (FS)
       ``ek_strip_48`` (FS) with its inner reserved columns and an
       ``ek_strip_2`` (S) one site after it, filled with ``ek_strip_1``. Row 4
       (N) holds ``ek_strip_25`` (N) abutted by ``ek_strip_26`` (FN), so that
       their longest middle strips meet at the shared edge strip
     - ``make block`` builds it into ``build/block_template``, the ``routed``
       check of ``signoff/template.toml`` signs it off
       (``SIGNOFF PASS template`` in the same run)

The test also reads each DEF and requires a one-site tap between two cells in an
N row and in an FS row, so that the cases stay what they claim.

The first version of the gap case turned one cell by 180 degrees (S) in an N row.
OpenROAD placed it without a warning, and signoff failed it with NWell and pSD
errors (``NW.c``, ``NW.d``, ``NW.f``, ``pSD.b``) and VDD shorted to VSS, because
the cell's rails then lie on the wrong side. Placements by hand must keep N or FN
in an N row and FS or S in an FS row.

Cost
----

``tests/test_block.py`` takes 42 s on two cores. The signoff run of the gap case
takes 20 s, the repeat check (the hit-OR block placed and routed twice) 15 s, and
routing and merging the gap case 6 s. In the CI run named above, pytest took
153 s, over the 2 minutes the plan's budget gives it, and the whole run 388 s of
its 60 minutes.
