DICE latch
==========

``ek_dice_dlhq_1`` is a latch that is transparent while ``GATE`` is high, with
``Q = D``. Its state is held in four nodes ``X1`` to ``X4`` in the interlocked
loop of Calin, Nicolaidis and Velazco (Upset hardened memory design for
submicron CMOS technology, 1996). The schematic is written by hand in
``schematics/ek_dice_dlhq_1.cdl``. The figures in this note come from that
schematic, except those of the extracted latch near the end, at tt (1.20 V,
25 C) and ss (1.08 V, 125 C), the corners of the locked specification.

Circuit
-------

Each node ``Xn`` is pulled up by a PMOS whose gate is the node before it and
pulled down by an NMOS whose gate is the node after it, counting round the
loop (``X1`` takes ``X4`` and ``X2``). While the latch holds, ``X1 = X3 = Q``
and ``X2 = X4 = !Q``. A single disturbed node can turn on only one device of
each neighbour, so the loop restores it.

Every node has its own group of nets, so that a hit on any one net can write
one node only:

- a local clock pair, ``GATE`` to ``GBn`` and ``GBn`` to ``Gn``
- a data path from ``D`` to ``DIn``, one inverter for ``X2`` and ``X4``
  (``DIn = !D``) and two for ``X1`` and ``X3`` (``D`` to ``DBn`` to ``DIn``,
  ``DIn = D``)
- a transmission gate from ``DIn`` to ``Xn``, NMOS gate ``Gn`` and PMOS gate
  ``GBn``

``Q`` is driven from ``X1`` through ``NQ``. An inverter of the same size on
``X3`` drives ``NQ3``, which goes nowhere, so that ``X1`` and ``X3`` carry
the same load.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``D``
     - input
     - data
   * - ``GATE``
     - input
     - transparent while high
   * - ``Q``
     - output
     - ``D`` while ``GATE`` is high, held while it is low
   * - ``VDD``, ``VSS``
     - supply
     -

The latch has 50 devices. Every device is one finger with L = 0.13 um. The
layout generator places one contact row per device, which limits NMOS widths
to 0.30 to 1.08 um and PMOS widths to 1.10 to 1.88 um. The widths are held in
``LATCH`` of ``src/emberkeep/cells/dice_sizes.py``, which the generator
imports, and a test holds the schematic to it.

.. list-table::
   :header-rows: 1

   * - Group
     - Role (``DiceSizes`` field)
     - Devices
     - Count
     - NMOS W (um)
     - PMOS W (um)
   * - node n
     - local clock (``clock``)
     - ``MNCKBn``/``MPCKBn`` (``GATE`` to ``GBn``), ``MNCKn``/``MPCKn``
       (``GBn`` to ``Gn``)
     - 16
     - 0.30
     - 1.10
   * - node n
     - data (``data``)
     - ``MNDBn``/``MPDBn`` (``D`` to ``DBn``, n = 1, 3), ``MNDIn``/``MPDIn``
       (to ``DIn``)
     - 12
     - 0.30
     - 1.10
   * - node n
     - transmission gate (``pass``)
     - ``MNTn``, ``MPTn``
     - 8
     - 0.30
     - 1.10
   * - node n
     - loop (``loop``)
     - ``MPLn`` (gate ``X(n-1)``), ``MNLn`` (gate ``X(n+1)``)
     - 8
     - 0.30
     - 1.10
   * - output
     - first stage (``out1``)
     - ``MNQ1``/``MPQ1`` (``X1`` to ``NQ``), ``MNQ3``/``MPQ3`` (``X3`` to
       ``NQ3``)
     - 4
     - 0.30
     - 1.10
   * - output
     - second stage (``out2``)
     - ``MNQ``/``MPQ`` (``NQ`` to ``Q``)
     - 2
     - 0.50
     - 1.10

The total width is 35.20 um. Every device but ``MNQ`` is at the least width
the layout allows.

Sizing
------

The sizes were chosen by ``python -m emberkeep.benches.dice_sizing`` (148
ngspice runs in 164 s on three workers). It needs two things of each candidate:

- Every node written at ss with ``D`` changing 1 ns before ``GATE`` falls.
  ``GATE`` is high, ``D`` moves to the new value, ``GATE`` falls 1 ns later,
  and 2 ns after that ``X1`` to ``X4`` and ``Q`` must lie within 10% of VDD of
  their new levels. Both values are written.
- ``GATE`` to ``Q`` skew ``|tr - tf| / mean`` within 10% at tt and at ss, with
  23.4 fF on ``Q`` and a 96.6 ps (20-80) ramp on ``GATE``. ``D`` is set while
  the latch holds and ``GATE`` rises, and the bench checks that ``Q`` goes
  from low to high (``tr``) or from high to low (``tf``) on that edge.

With every device at its least width the latch writes, but ``Q`` falls late
(19.0% skew at tt and 22.8% at ss). ``X1`` falls through the pass NMOS against
the loop PMOS, and ``Q`` falls through the second-stage NMOS, so the sweep
widens those two roles and keeps the rest at their least width. The candidate
with the least total width that meets both needs was taken.

.. list-table::
   :header-rows: 1

   * - ``pass_n``
     - ``out2_n``
     - Total (um)
     - tt tr / tf (ps)
     - tt skew
     - ss tr / tf (ps)
     - ss skew
   * - 0.30
     - 0.30
     - 35.00
     - 302.7 / 366.1
     - 19.0%
     - 461.6 / 580.5
     - 22.8%
   * - 0.30
     - 0.40
     - 35.10
     - 305.2 / 334.1
     - 9.0%
     - 465.7 / 524.0
     - 11.8%
   * - **0.30**
     - **0.50**
     - **35.20**
     - **307.7 / 313.3**
     - **1.8%**
     - **469.7 / 487.7**
     - **3.8%**
   * - 0.30
     - 0.60
     - 35.30
     - 310.2 / 299.3
     - 3.6%
     - 473.7 / 463.5
     - 2.2%
   * - 0.30
     - 0.70
     - 35.40
     - 312.7 / 289.6
     - 7.7%
     - 477.6 / 446.7
     - 6.7%
   * - 0.30
     - 0.80
     - 35.50
     - 315.1 / 282.5
     - 10.9%
     - 481.5 / 434.5
     - 10.3%
   * - 0.45
     - 0.50
     - 35.80
     - 304.8 / 310.0
     - 1.7%
     - 465.6 / 482.7
     - 3.6%
   * - 0.60
     - 0.50
     - 36.40
     - 303.0 / 308.3
     - 1.7%
     - 463.2 / 480.3
     - 3.6%

The table gives a part of the 27 candidates (``pass_n`` 0.30, 0.45 and 0.60
against ``out2_n`` 0.30 to 1.08). The full table is printed by the command
above and written to ``build/study/dice_sizing.txt``. Every candidate writes
both values at ss with the 1 ns margin. Nine candidates meet the skew at both
corners, ``out2_n`` 0.50 to 0.70 with any ``pass_n``. A wider pass NMOS gains
only 3 to 7 ps of ``tf``, so it is not worth its four devices. The layout
limits cost no target: the PMOS floor of 1.10 um leaves the inverters strong
in the pull-up, and the NMOS of the second stage is widened within its range
to match.

The write check holds with much to spare. The least time from ``D`` changing
to ``GATE`` falling that still writes every node, found by eight bisection
steps between 1 ns and -0.3 ns on the chosen sizes, is given below as context
for the setup tables that characterisation will make.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write of 1 (ps)
     - Write of 0 (ps)
   * - tt
     - 131.6
     - 101.2
   * - ss
     - 192.6
     - 141.8

Layout
------

The generator is ``src/emberkeep/cells/dice.py`` (``dice_latch``), with its
router in ``src/emberkeep/cells/route.py``. It writes ``layout/ek_dice_dlhq_1.tcl``
like every other cell, and the cell is 73 sites wide (35.04 um by 5.88 um,
206.04 um2), 6.7 times ``sg13g2_dlhq_1`` (30.8 um2). The figures come from
``make layout`` and ``signoff run signoff/ember_keep.toml``.

Reserved columns
~~~~~~~~~~~~~~~~

A cell this wide has inner reserved columns at sites 12, 24, 36, 48 and 60,
whose Metal1 straps would have cut every horizontal wire (finding T1). Those
columns now carry uncontacted vertical tie strips in place of contacts and
straps (``doc/template.rst``), so that Metal1 crosses them on every track.
A strip costs about 0.72 um of diffusion-free row, and the placement puts it
where the row needs a gap anyway, between node groups or between the chains
of one group.

Placement
~~~~~~~~~

Every device is one finger, and the NMOS and PMOS of one gate column share an
x. Devices that share a source or drain share diffusion in a chain, and the
chains of a node group stand side by side. Drains lie on Metal2 tracks, so
that each drain net joins its NMOS and PMOS drains by a straight Metal2
column. The groups stand along the row in the order ``X1``, ``X2``, ``X3``,
``X4``, each at least 2.0 um of drain diffusion from the next
(``tech/hardening.toml``), and the output inverters, whose nets belong to no
group, fill the rest. ``Xn'`` is a second drain column of node ``Xn``, where
its loop devices stand apart from its transmission gate.

.. code-block:: text

   x (um)   0.55 ........ 7.38   8.44 ...... 14.52   15.58 ...... 22.90  23.64  24.66 ...... 31.09  31.30 .. 33.54
   group    X1                   X2                  X3                  (out)  X4                   (out)
   chains   DB1 | DI1 X1 |       DI2 X2 | G2 |       X3' | GB3 G3 |      NQ3    X4' | GB4 G4 |       NQ | Q
            G1 GB1 | X1'         GB2 | X2'           X3 DI3 | DB3               X4 DI4
   strips         col 12 at 6.00        col 24 at 11.76  col 36 at 17.52   col 48 at 23.28   col 60 at 29.04

The groups ``X1`` and ``X2`` end on their loop devices at the right, ``X3``
and ``X4`` mirror them and start with theirs. So node ``X2`` crosses group
``X2`` on its way to ``X1``'s loop NMOS, and ``X3`` crosses group ``X3``,
and no other node net crosses a group. The inverter ``X3`` to ``NQ3`` stands
between groups ``X3`` and ``X4``, so that ``X3`` does not cross group ``X4``.

Routing
~~~~~~~

Wires run on seven horizontal Metal1 runs, two over the NMOS contacts, three
between the gate pad rows and two under the PMOS contacts, and on vertical
Metal2 on the site tracks. The NMOS devices have one contact row at the
bottom of their band and the PMOS devices one row from 4.37 um up, which is
why the PMOS are at least 1.10 um wide.

.. list-table::
   :header-rows: 1

   * - Run
     - y (um)
     - Use
   * - RN1
     - 0.915 to 1.125
     - ``X4``, the whole row
   * - RN2
     - 1.305 to 1.515
     - ``GATE``, whose NMOS pads drop onto it
   * - MA
     - 2.040 to 2.250
     - local nets, NMOS pad stubs
   * - MB
     - 2.430 to 2.640
     - ``X2`` through group ``X2`` and ``X3`` through ``X3``, local nets elsewhere
   * - MC
     - 2.820 to 3.030
     - local nets, PMOS pad stubs
   * - RP1
     - 3.560 to 3.770
     - ``D``, whose PMOS pads rise onto it
   * - RP2
     - 3.950 to 4.160
     - ``X1``, the whole row

The pins ``D``, ``GATE`` and ``Q`` are Metal1 bars from MA to MB on their
own tracks after the last device, and those tracks carry no Metal2 of the
cell. The LEF gives every Metal2 of a cell as a blockage, so a pin on a drain
column's track could take no via from the block's router (review U1); the
generators now refuse such a pin. A run given to one net is that net's alone. The router is a negotiated one: it
routes every net in turn by least cost, prices space that two nets share and
raises that price on each pass, and stops after 40 passes with an error that
names the nets still sharing. The latch routes in 3 passes. Metal2 always
spans at least two runs between its vias, because vias on neighbouring runs
are 0.20 um apart (``V1.b`` 0.22 um). A drain column or pad that meets a
foreign pad stub is given a wider gap to its gate (0.315 um in place of
0.11 um).

Sign-off
~~~~~~~~

``signoff run signoff/ember_keep.toml`` passes drc, abutment, lvs, pex, lef,
original and rebuilt for ``ek_dice_dlhq_1``, and the kit's KLayout LVS matches
(``make klvs``). Its logic, liberty and arcs items stand in
``signoff/pending``, because the latch is not characterised yet, and so does
the block's use of it, because ``block/hit_or16.v`` still captures hits with
``ek_inv_2``. The planted faults ``dice_cross_cut_layout`` (the gate of
``X1``'s loop NMOS on a net of its own, so the router leaves that wire out)
and ``dice_pair_close`` (groups placed 1.9 um apart, which measures 1.900 um)
fail ``lvs`` and ``spec:pair_spacing_dlhq``.

Pair spacing
~~~~~~~~~~~~

``python -m emberkeep.checks.spacing`` measures every sensitive pair from the
GDS (``make spacing``). The least pair of each two groups:

.. list-table::
   :header-rows: 1

   * - Groups
     - Spacing (um)
     - Nets
   * - X1, X2
     - 2.000
     - X1, DI2
   * - X2, X3
     - 2.000
     - X2, X3
   * - X3, X4
     - 2.235
     - DB3, X4

The other three pairs of groups are more than 9 um apart. Every one of the 121
net pairs is listed in ``doc/hardening.rst``.

Area
~~~~

The latch is far wider than the 40 to 50 sites the plan expected. The
widths are the least the layout takes, so the area is all placement and
wiring:

- Four groups of 10 to 12 devices with 2.0 um between their drains, and a
  group takes three or four chains, since each local clock pair, data path and
  loop device ends on its own drain.
- Every drain sits on a Metal2 track, within 0.055 um, and drains and sources
  next to a foreign pad stub keep 0.315 um from their gates.
- Five tie strips, each costing up to a chain's length where it falls inside a
  group.
- Three pin tracks after the last device.

Placing two gate columns per drain track, or sharing a run between the clock
and data nets of one group, would shrink it. Neither was tried.

Chained single-node run
-----------------------

``src/emberkeep/benches/upset.py`` builds one ngspice run for one stored
value, charge and corner. It copies the latch subcircuit with the 18 group
nets (``X1`` to ``X4``, ``GBn``, ``Gn``, ``DB1``, ``DB3``, ``DIn``) added to
its port list, so the same run serves the extracted netlist, whose subcircuit
has only the pins. The state is written once (``GATE`` high with ``D`` at the
value, ``GATE`` falling at 1 ns) and ``D`` moves to the complement 0.5 ns
later. Every group net is then hit in turn by an ``EXP`` current source with
5 ps and 50 ps time constants, charge Q = I x 45 ps. A storage node is hit
against its stored level and every other net in both directions, which makes
32 hits a run. Each hit is checked 2 ns after it lands, with ``Q`` and ``X1``
to ``X4`` required within 10% of VDD of their levels.

A hit that leaves the cell off its state is counted and followed by a fresh
write. The run cannot branch, so the bench does it in the circuit: at each
check a switch samples the count of nodes off their levels onto a capacitor,
and while that count is not zero the ``GATE`` and ``D`` sources add a write
pulse (``D`` back to the value, ``GATE`` high for 0.6 ns, ``D`` to the
complement). Every slot keeps room for that write, so each hit lands 1 ns
after a ``GATE`` fall or later and a slot is 3.9 ns long. The Python side
reads the nodes at each check and stops on any check where the sampled count
disagrees with them.

``python -m emberkeep.benches.upset`` ran the schematic at tt and ss with 30
and 300 fC, eight runs on three workers in 81 s. Nothing gates on these
figures yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q
     - Charge (fC)
     - Hits
     - Flips
     - Wall time (s)
   * - tt
     - 0
     - 30
     - 32
     - 0
     - 25.3
   * - tt
     - 0
     - 300
     - 32
     - 0
     - 28.5
   * - tt
     - 1
     - 30
     - 32
     - 0
     - 27.3
   * - tt
     - 1
     - 300
     - 32
     - 0
     - 22.9
   * - ss
     - 0
     - 30
     - 32
     - 0
     - 23.8
   * - ss
     - 0
     - 300
     - 32
     - 0
     - 24.1
   * - ss
     - 1
     - 30
     - 32
     - 0
     - 26.7
   * - ss
     - 1
     - 300
     - 32
     - 0
     - 29.6

A run costs 23 to 30 s with three runs in parallel, or 0.7 to 0.9 s a hit,
which is about what one run per hit cost in the second review (0.84 to
1.18 s). Chaining saves the model loads but not the transient, which is
125 ns at a 5 ps largest step. The 128 hits of one corner take about 100 s
of one core, so the upset budget must be set from the extracted cell's run
before the bench gates anything.

To see that the flip count and the fresh write work, the same runs were made
on a scratch copy with each loop NMOS gated by the node before it, which makes
the loop a plain ring of four inverters. At tt it flipped on the four storage
hits at 30 fC with ``Q`` at 0, and on the four storage hits and the positive
hits on ``DI2`` and ``DI4`` at 300 fC with ``Q`` at 1, and every other hit of
those runs found the cell rewritten.

Extracted latch
---------------

The netlist of ``make extract`` (``build/extracted/ek_dice_dlhq_1.spice``)
holds the 50 devices of the drawn latch and 155 wire capacitors, with no
wire resistance. Both benches take it with ``--netlist extracted``, which
stops with a request to run ``make extract`` when the netlist is missing or
older than the GDS. Magic writes internal nets in lower case (``x1``,
``gb1``), so the benches compare net names in capitals, and a group net that
the netlist does not hold stops the run with the name of that net. The sizes
are those of ``LATCH``.

The two sizing checks were run on both netlists with
``python -m emberkeep.benches.dice_sizing --netlist extracted`` (4 runs in
10 s on two workers) and ``--netlist schematic``, whose figures repeat the
chosen row of the sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic tr / tf (ps)
     - Schematic skew
     - Extracted tr / tf (ps)
     - Extracted skew
   * - tt
     - 307.7 / 313.3
     - 1.8%
     - 490.3 / 490.6
     - 0.1%
   * - ss
     - 469.7 / 487.7
     - 3.8%
     - 782.0 / 792.3
     - 1.3%

The extracted latch meets both targets. It writes both values at ss with
``D`` changing 1 ns before ``GATE`` falls, every node ending at its rail
(0.000 V or 1.080 V). ``GATE`` to ``Q`` is 57 to 59% slower than in the
schematic at tt and 62 to 67% slower at ss, by nearly the same amount on both
edges, so the skew is smaller. The storage nodes carry uneven wire
capacitance, summed below from the ``Cw`` lines of the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Net
     - Wire capacitance (fF)
     - Largest part (fF)
   * - ``X1``
     - 16.84
     - 6.92 to ``D``
   * - ``X2``
     - 6.80
     - 1.80 to ``GB2``
   * - ``X3``
     - 7.60
     - 1.07 to ``G3``
   * - ``X4``
     - 14.28
     - 5.48 to ``GATE``

The chained single-node run was made on the extracted latch with
``python -m emberkeep.benches.upset --netlist extracted``, eight runs on three
workers in 82 s. No hit flipped it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q
     - Charge (fC)
     - Hits
     - Flips
     - Wall time (s)
   * - tt
     - 0
     - 30
     - 32
     - 0
     - 32.2
   * - tt
     - 0
     - 300
     - 32
     - 0
     - 31.5
   * - tt
     - 1
     - 30
     - 32
     - 0
     - 39.1
   * - tt
     - 1
     - 300
     - 32
     - 0
     - 29.2
   * - ss
     - 0
     - 30
     - 32
     - 0
     - 27.9
   * - ss
     - 0
     - 300
     - 32
     - 0
     - 25.6
   * - ss
     - 1
     - 30
     - 32
     - 0
     - 21.7
   * - ss
     - 1
     - 300
     - 32
     - 0
     - 21.1

A run costs 21 to 39 s with three runs in parallel, or 0.7 to 1.2 s a hit,
about what the schematic cost. The 128 hits of one corner took 132 s of
single-thread ngspice time at tt and 96 s at ss. These are the timings from
which the upset budget is to be set.

Tests
-----

``tests/test_dice_schematic.py`` holds the schematic to the circuit above,
device by device, and its widths to ``LATCH``. It checks the layout limits
0.01 um past each end, the skew, the least-total pick and the rail margin with
unequal values in both orders, the setup bracket and both output-edge
directions with stand-ins for ngspice, and the chained deck: 32 hits in the
right directions, the charge from the integral of each pulse within 2% of Q,
and garbled netlists (a missing group net, pin, ``.ENDS`` or device net, an
unknown element) that must stop the build. A netlist written the way Magic
writes it, with devices ``X0`` to ``X49`` and nets in lower case, must be
found as the extracted latch and give the chained subcircuit its 18 group
ports, and the same netlist without ``DI4`` or ``X3`` must stop the build, as
must a missing or stale extracted netlist. The check of one netlist is held
to the skew limit on either corner and either edge, and to the write. One
test marked ``tools`` runs the write at ss and the skew at ss on the
schematic.
