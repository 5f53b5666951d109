Row template
============

Every ember-keep cell sits in one row of its own, taller than the kit's, so
that each NMOS and PMOS group can be closed in a tie ring. The values below are
kept once, in ``tech/template.toml``, which the generators and tests read. The
library does not abut ``sg13g2_stdcell``.

Site and row
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``ek_site``, 0.48 um by 5.88 um, ``CLASS CORE``, ``SYMMETRY Y``
       (``lef/ek_site.lef``)
   * - Row height
     - 14 Metal1 tracks of 0.42 um
   * - Cell width
     - a whole number of sites
   * - Cell symmetry
     - ``X Y``
   * - Outline
     - ``FIXED_BBOX {0 0 W 5.88}`` in every cell, so that the LEF and the GDS
       boundary (189/4) are the cell and not the wells
   * - Rails
     - Metal1 ``VSS`` centred on y = 0 and ``VDD`` centred on y = 5.88, 0.44 um
       wide, over the full cell width
   * - Metal1 tracks
     - horizontal, pitch 0.42 um, offset 0. Tracks 0 and 14 are the rails
   * - Metal2 tracks
     - vertical, pitch 0.48 um, offset 0.24 um (the site centres)
   * - Signal pins
     - Metal1 only. Each pin covers at least one crossing of a Metal1 track
       (y = 0.84 to 5.04) with a Metal2 track
   * - Metal1 near the sides
     - at least 0.09 um from the cell side, half of ``M1.b``, except the rails

Wells, implant and ties
-----------------------

NWell runs from y = 2.54 um to 6.27 um and from x = -0.39 um to W + 0.39 um.
It encloses the edge ntap strips by 0.24 um (``NW.e``) and merges with flipped
rows and neighbours.

pSD is never painted. In the kit's Magic technology ``psd`` and ``nsd`` are tie
diffusions, and Magic writes pSD (14/0) from the diffusion types when it writes
GDS: 0.18 um around pdiff, 0.30 um around PMOS gates and 0.03 um around p+ ties.
The PMOS band is placed so that the derived pSD edge lies between y = 3.20 and
3.34 um at the bottom, and at or below 5.70 um at the top. A PMOS narrower than
the band starts at the band's bottom edge.

Magic also fills small gaps in the pSD it writes. The kit's cifoutput section
(``ihp-sg13g2-cifout.tech``, layer ``PSD`` of style ``gdsii``) applies
``bridge 310 310`` to pieces that meet corner to corner, then ``grow 185`` and
``shrink 185``, which fill every gap of 0.37 um or less, and ``close 250000``,
which fills holes under 0.25 um2. Two ptap strips must therefore keep more than
0.37 um of pSD between them (``closed_gap`` in ``tech/template.toml``), or the
ring loses its hole there. ``tests/test_template.py`` draws two parallel ptap
strips with Magic and finds a pSD gap of 0.370 um filled and one of 0.375 um
open.

``checks/wells.py`` reads NWell, pSD, Activ and GatPoly from every built GDS
and holds pSD to these rules:

- the ptap strips are covered by one pSD piece whose outer and hole edges are
  the strip edges grown by the tie rim, with no hole in a cell one site wide;
- each PMOS (Activ in NWell that GatPoly crosses) lies in a pSD piece that
  encloses its Activ by ``pSD.c``, keeps to the bottom and top limits above and
  stays half a strip plus the tie rim inside each cell side and away from each
  inner ntap strip;
- no pSD lies over NMOS Activ or the ntap strips, and a pSD piece over neither
  the ptap strips nor a PMOS is an error.

``tests/test_wells.py`` runs the check on every built cell.

Tie strips are 0.30 um wide (``psd`` with ``psc``, ``nsd`` with ``nsc``):

- a ptap strip under ``VSS`` and an ntap strip under ``VDD``, centred on the
  cell edge and contacted at every site;
- a middle ptap strip at y = 2.00 to 2.30 um and a middle ntap strip at
  y = 2.78 to 3.08 um, contacted in site column 0;
- uncontacted vertical strips centred on the left and right cell edges, ptap
  below the NWell edge and ntap above it;
- the same vertical strips centred on the inner reserved columns (below).

The bottom strip, the middle ptap strip and two neighbouring vertical strips
close a ring around an NMOS group, and the ntap strips one around a PMOS group.
A cell of up to 14 sites has one ring of each kind. Abutted cells share their
edge strips. A cell one site wide draws each ring as one solid
band across its width, because two edge strips 0.18 um apart would break
``Act.b`` and ``pSD.b``.

Sign-off does not judge the rings, so ``emberkeep.checks.rings``
(``tests/test_rings.py``) checks them in every built GDS. It takes p+ tie as
Activ under pSD outside NWell and n+ tie as Activ in NWell without pSD, because
the GDS has no nSD layer. Each NMOS channel, with the whole Activ piece that
holds it, must lie in a hole of the p+ tie, and each PMOS channel in a hole of
the n+ tie. In cells of more than one site the NMOS and PMOS bands, between the
inner edges of each two neighbouring vertical strips, must do the same. The
bands are taken from the template, so the two bands either side of an inner
reserved column must also lie in different holes, and a missing inner strip
fails here as well as in ``tests/test_ties.py``. A one-site cell may hold no
device.

Reserved columns
----------------

Site columns 0, 12, 24 and so on are reserved. Column 0 contacts both middle
strips under a 0.30 by 0.30 um Metal1 pad, and a Metal1 strap 0.30 um wide,
centred on the column, joins the ptap pad to the ``VSS`` rail and the ntap pad to
the ``VDD`` rail. Without the straps the pads would float (finding S2 of
doc/design_review.rst). The straps belong to the ``VDD`` and ``VSS`` pins in the
LEF.

Each inner reserved column with at least two sites right of it
(c <= sites - 3) carries two uncontacted vertical tie strips instead, 0.30 um
wide and centred on the column at x = 0.48 c + 0.24 um, exactly like the edge
strips:

- ptap (``psd``) from the bottom strip to the top of the middle ptap strip,
  y = -0.15 to 2.30 um;
- ntap (``nsd``) from the bottom of the middle ntap strip to the top strip,
  y = 2.78 to 6.03 um.

They join the middle strips to the rail strips, which are contacted at every
site, so that every point of a middle strip stays within the 6 um of tie
diffusion from a contact that ``LU.d`` and ``LU.d1`` allow. They also split the
rings, so each device group between two vertical strips lies in a closed ring of
its own. An inner column holds no contact, pad or Metal1, and signal Metal1
crosses it on every track.

A reserved column in one of a cell's last two sites gets nothing, and the right
edge strip serves it. In the last site (c = sites - 1) that strip lies 0.24 um
away. In the second last (c = sites - 2) it would lie 0.72 um away, and the
0.36 um of pSD between the two ptap strips is a gap that Magic fills, so the
ptap ring would lose the hole between them. Column 12 of the 13-site
``ek_dor4_fdst_1`` is such a column, and so is column 24 of ``ek_strip_26``. The
rule is kept in ``tech/template.toml`` as ``reserved_column_step`` and
``inner_strip_sites_right`` (2). ``emberkeep.tech`` refuses a value that leaves a
pSD gap Magic fills, between an inner strip and the right edge strip or between
two inner strips.

A 48-site cell (``ek_strip_48``), not to scale::

    x (um)  0 0.24        6.00        11.76       17.52       23.04
    VDD     =======================================================  top ntap strip
            #  S           #           #           #           #
            #  S           #           #           #           #
    ntap    #--X-----------#-----------#-----------#-----------#    middle ntap strip
    ptap    #--X-----------#-----------#-----------#-----------#    middle ptap strip
            #  S           #           #           #           #
            #  S           #           #           #           #
    VSS     =======================================================  bottom ptap strip
          edge col 0     col 12      col 24      col 36       edge

    =  rail over a rail strip, contacted in every site
    #  vertical tie strip, ntap above the NWell edge and ptap below it
    X  middle-strip contact under its Metal1 pad
    S  Metal1 strap from the pad to the rail

Devices keep their Metal1 out of column 0, except that a supply source contact
may join its strap. Gate-joining Metal1 crosses the middle strips in any other
column. Each generator checks, before it writes anything, that its diffusion,
gates and poly keep these spaces from every tie strip of the frame:

.. list-table::
   :header-rows: 1

   * - Shape
     - Space from the tie strip
     - Rules
   * - NMOS diffusion to ptap
     - 0.21 um
     - ``Act.b``, and the 0.03 um tie rim of the derived pSD plus ``pSD.d``
   * - PMOS diffusion to ntap
     - 0.21 um
     - ``Act.b``, and ``pSD.c`` plus ``pSD.d1``
   * - Diffusion to a tie of the other kind
     - 0.21 um
     - ``Act.b``
   * - NMOS gate to ptap
     - 0.33 um
     - the tie rim plus ``pSD.j``
   * - PMOS gate to ntap
     - 0.33 um
     - ``pSD.d1`` plus ``pSD.i``
   * - Poly to any tie
     - 0.07 um
     - ``Gat.d``

From the centre of a vertical strip that is 0.36 um to device diffusion and
0.48 um to a gate, the same as at the edge strips, so a device cannot be placed
across an inner column. A generator that would do so stops with the cell, the
shape and both rectangles (``emberkeep.cells.intent.check_tie_clearance``,
``tests/test_generators.py``).

``tests/test_ties.py`` builds Metal1 and contact connectivity from each GDS, with
tie diffusion left out. It requires the middle-strip contacts of column 0 and a
contact on each rail strip in every site, each joined to its rail in Metal1, and
in each inner column a p+ and an n+ tie strip over the whole of its window.

Cells of up to 14 sites have no vertical strip inside. The block routes
signals from Metal2 up, because the kit's technology LEF makes Metal1 a routing
layer and the straps of column 0 cut it in every cell. No Metal1 comes within
0.09 um of the cell side, and no Metal1 wider than 0.30 um within 0.22 um of it
(``M1.e``), so that any neighbour keeps its spacing. Each generator checks both
before it writes anything.

Height budget
-------------

.. list-table::
   :header-rows: 1

   * - Span
     - From (um)
     - To (um)
     - Rules
   * - ``VSS`` rail and ptap strip
     - -0.22
     - 0.22
     - rail 0.44, strip 0.30 with ``Cnt.a`` and ``Cnt.c``
   * - NMOS band
     - 0.48
     - 1.56
     - ``pSD.c1`` and ``pSD.j`` from the strip
   * - NMOS gate pad
     - 1.63
     - 1.93
     - ``Gat.d`` from the band, contact ``Cnt.e`` from Activ
   * - Middle ptap strip
     - 2.00
     - 2.30
     - ``Gat.d``
   * - NWell edge
     - 2.54
     -
     - ``NW.f``
   * - Middle ntap strip
     - 2.78
     - 3.08
     - ``NW.e``
   * - PMOS gate pad
     - 3.15
     - 3.45
     - ``Gat.d``, contact ``Cnt.e`` from Activ
   * - PMOS band
     - 3.52
     - 5.40
     - ``Gat.d``
   * - ``VDD`` ntap strip and rail
     - 5.66
     - 6.10
     - ``pSD.d1`` from the derived pSD edge at 5.70

The gaps are checked against the kit's rule table (``tech/sg13g2_rules.json``) by
``tests/test_template.py``. The gap between the device bands is 1.96 um, less
than the 2.0 um sensitive pair spacing, so sensitive pairs are always separated
along the row.

Tap policy
----------

Every cell is tapped by its own contacted rail strips and middle strips, so
``LU.a``, ``LU.b``, ``LU.d`` and ``LU.d1`` hold inside each cell. ``ek_tap_1``
is one site of solid tie diffusion. It closes both ends of every row, and the
block fills every gap with it until fill cells exist, because a gap of one site
between two edge strips would leave 0.18 um of Activ space.

Sign-off of the template
------------------------

Strip-only cells of 1, 2, 16, 25, 26 and 48 sites (``ek_strip_1``,
``ek_strip_2``, ``ek_strip_16``, ``ek_strip_25``, ``ek_strip_26``,
``ek_strip_48``) are drawn by the same row code as the library and signed off in
``signoff/template.toml``: the kit's DRC on each cell, abutted in every pair and
flip and in flipped rows, LVS and LEF. A block of strip cells placed by hand in
flipped rows with one-site gaps passes its ``routed`` check (doc/block.rst). The
16-site cell (7.68 um) is wider than the 7.2 um at which uncontacted middle
strips begin to fail ``LU.d`` (finding R4 of doc/design_review.rst), and holds
the vertical strips of column 12. ``ek_strip_48`` holds those of columns 12, 24
and 36 and sits in the block's flipped row ahead of a one-site gap.
``ek_strip_25`` and ``ek_strip_26`` hold the longest middle strips the rule
allows. In a cell of 12k + 1 sites column 12k falls in the last site, and in
one of 12k + 2 sites in the second last, so the middle strips run from the
strip of column 12k - 12 to the right edge strip. They sit abutted in the
block's row 4.

Each cell was also run alone through the kit's deck (``klayout -b -r
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc
-rd input=CELL.gds -rd topcell=CELL -rd run_mode=flat`` on ``build/gds``). The
spans are between the centres of neighbouring vertical strips. The first span
of every cell, from the left edge strip to column 12, is left out, because the
middle strips are contacted in column 0.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inner strips (columns)
     - Longest span (um)
     - ``LU.d``
     - ``LU.d1``
   * - ``ek_strip_16``
     - 12
     - 1.68, column 12 to the right edge
     - 0
     - 0
   * - ``ek_strip_25``
     - 12
     - 6.00, column 12 to the right edge
     - 0
     - 0
   * - ``ek_strip_26``
     - 12
     - 6.48, column 12 to the right edge
     - 0
     - 0
   * - ``ek_strip_48``
     - 12, 24, 36
     - 5.76, columns 12 to 24 and 24 to 36
     - 0
     - 0

``signoff run signoff/template.toml`` ends in ``SIGNOFF PASS``. Its drc, abutment
and routed checks each run the kit's ``sg13g2_maximal.drc`` with the latch-up
rules, and ``LU.d`` and ``LU.d1`` found 0 errors in each, all six cells
included. To see how much room ``LU.d`` leaves, ``ek_strip_48`` was drawn with
other values of ``reserved_column_step`` and run through the same deck alone
(``klayout -b -r
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc
-rd input=ek_strip_48.gds -rd topcell=ek_strip_48 -rd run_mode=flat``):

.. list-table::
   :header-rows: 1

   * - Step (sites)
     - Pitch of the vertical strips (um)
     - ``LU.d``
     - ``LU.d1``
   * - 12 (the template)
     - 5.76
     - 0
     - 0
   * - 14
     - 6.72
     - 0
     - 0
   * - 15
     - 7.20
     - 0
     - 0
   * - 16
     - 7.68
     - 1, the middle ntap strip at x = 11.64 to 11.88 um
     - 0
   * - no inner strips
     -
     - 1
     - 1

The ntap path is the longer one. From the top strip's contacts down to the
middle ntap strip is 2.72 um of diffusion, and from the bottom strip's contacts
up to the middle ptap strip 1.92 um, so ``LU.d`` fails first as the strips move
apart.

Placing and routing
-------------------

OpenROAD placed and routed the hit-OR block and the two cases of doc/block.rst
from the views as they are, and the template cells did not change for it. What
the flow relies on:

- Site. ``ek_site`` (``CLASS CORE``, ``SYMMETRY Y``) is what
  ``initialize_floorplan -site ek_site`` takes, and the rows alternate N and FS.
  The cells' ``SYMMETRY X Y`` lets the placer use N and FN in an N row and FS
  and S in an FS row.
- Rails. The ``VDD`` and ``VSS`` pins carry the full-width rails with
  ``SHAPE ABUTMENT``, and the ``-followpins`` Metal1 stripes of ``pdngen``, 0.44
  um wide on the row edges, lie on them. ``add_global_connection`` joins the
  pins by name.
- Tracks. A LEF cannot carry tracks, and the kit's technology LEF puts the
  vertical ones at offset 0, between the pins. ``lef/ek_tracks.tcl`` is generated
  from the ``[tracks]`` table of ``tech/template.toml`` by
  ``src/emberkeep/flow/lef.py`` and sets every vertical layer to a pitch of 0.48
  um at offset 0.24 um and every horizontal one to 0.42 um at offset 0. A flow
  sources it after its floorplan, with the die's corner on a whole number of
  sites in x and of Metal1 pitches in y.
- Pin access. Each signal pin is a vertical Metal1 bar that covers a Metal2 track
  at a site centre. The router enters every pin with a ``Via1`` on that track and
  drew no Metal1 wire in the hit-OR block.
- Routing layers. ``set_routing_layers -signal Metal2-Metal5``, because the
  straps of reserved column 0 cut Metal1 in every cell.
- Taps. ``ek_tap_1`` (``CLASS CORE WELLTAP``) serves as the row-end cell of
  ``place_endcaps`` and as the filler of ``filler_placement``.

OpenROAD warns that ``NOWIREEXTENSIONATPIN``, which Magic writes into every LEF,
is obsolete in LEF 5.6 and later, and ignores it. Every Metal2 and Via1 of a
cell goes into ``OBS``, even where it belongs to a pin net, so a pin must hold
a track crossing where a router's Via1 keeps ``Mn.b`` from all the cell's
Metal2. The generators refuse a pin that has none (``check_pins``), which the
latch's ``Q`` on its own drain column once was (review U1).

Cells with no logic
-------------------

``ek_tap_1`` and the strip cells have no input or output, so signoff's logic
and arcs checks have nothing to simulate. Each carries ``bench = "supply"`` and
a ``reason`` in its configuration, and the supply bench stands in. The bench
feeds every cell from its own source at the corner's VDD and prints two figures
for it:

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
     - Limit
   * - ``supply.CELL_leak_pa``
     - DC current drawn from VDD (operating point)
     - at most 10 pA (``supply_tap`` in the locked specification, and
       ``supply_strip_1``, ``supply_strip_2``, ``supply_strip_16``,
       ``supply_strip_25``, ``supply_strip_26``, ``supply_strip_48`` in
       ``signoff/template.toml``)
   * - ``supply.CELL_decap_ff``
     - VDD to VSS capacitance, the imaginary part of the current drawn by a
       1 V AC source at 1 MHz over 2 pi f
     - none, reported only

``benches/supply.sp`` holds ``ek_tap_1`` and ``benches/supply_template.sp`` the
strip cells. The fill cells join ``benches/supply.sp`` when they are drawn.

The extracted netlist of a cell with no devices holds only the wiring
capacitance, so the current is 0 pA at tt and ss. The well junction leaks in
silicon, but Magic's extraction does not model it, and signoff simulates the
extracted netlist. ``signoff run signoff/ember_keep.toml`` gave 0 pA for
``supply_tap`` at tt and ss. ``signoff sim signoff/template.toml supply`` gave
0.222, 0.222, 0.512, 0.739, 0.764 and 1.301 fF for the strips of 1, 2, 16, 25,
26 and 48 sites, and
``signoff sim signoff/ember_keep.toml supply`` gave 0.222 fF for ``ek_tap_1``,
at both corners.

``tests/test_supply.py`` runs both decks with our own runner
(``emberkeep.benches.deck``). Each capacitance equals the sum of the VDD to VSS
capacitors in the cell's extracted netlist within 5%, and the six strips
differ, so a figure printed under the wrong name fails. A copy of
``ek_strip_1`` with 1 Mohm from VDD to VSS (``tests/cases/supply``) draws
1.2 uA at tt and 1.08 uA at ss, far above the limit.
