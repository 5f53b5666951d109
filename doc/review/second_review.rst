Second review: schematic study
==============================

The second review of the plan raised five cases (S1 to S5) against the DICE
latch, the DICE flip-flop and the footed domino OR4. None of these cells is
drawn yet, so we wrote a schematic for each case and simulated it with ngspice
at the typical corner (``mos_tt`` of ``cornerMOSlv.lib``, 1.2 V, 25 C). The
figures belong to these schematics. They are not figures of the drawn cells or
of their extracted netlists, and the upset and critical charge benches must
repeat them there.

Circuits
--------

The decks beside this note hold the circuits and every width. Every device is
``sg13_lv_nmos`` or ``sg13_lv_pmos`` with l = 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - Circuit
   * - ``dice_latch.sp``
     - DICE latch after Calin, Nicolaidis and Velazco (Upset hardened memory
       design for submicron CMOS technology). Nodes ``X1`` to ``X4`` in a ring.
       With ``wiring`` 0 each node's PMOS is gated by the node before it and its
       NMOS by the node after it, and ``wiring`` 1 runs the ring the other way.
       ``D`` is written into ``X1`` and ``X3`` and its complement into ``X2``
       and ``X4`` through four transmission gates while ``GATE`` is high. The
       data buffers come in two halves. The local clock comes in the plan's
       two halves (``split`` 2, nets ``g12``, ``gb12`` for ``X1``, ``X2`` and
       ``g34``, ``gb34`` for ``X3``, ``X4``) or as one inverter pair per node
       (``split`` 4, nets ``g1`` to ``g4`` and ``gb1`` to ``gb4``). ``Q`` is
       buffered from ``X1``, and an equal inverter loads ``X3``.
   * - ``dice_master.sp``
     - Master stage of the flip-flop. The same ring on ``M1`` to ``M4``,
       transparent while ``CLK`` is low, with clock, reset and data buffers in
       two halves. One reset device per node takes ``M1`` and ``M3`` to 0
       (NMOS) and ``M2`` and ``M4`` to 1 (PMOS). With ``fix`` 1 each node's
       data buffer is a NOR2 (``M1``, ``M3``) or NAND2 (``M2``, ``M4``) that
       also takes the node's own reset net, so it drives the reset value while
       ``RESET_B`` is low.
   * - ``domino_or4.sp``
     - Footed domino OR4 as in the plan, with 10 fF on ``X``.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Devices
     - W (um), NMOS / PMOS
   * - DICE ring
     - 0.3 / 0.5
   * - Transmission gates
     - 0.5 / 0.5
   * - Local clock, reset and data inverters
     - 0.3 / 0.5
   * - Reset devices (kit minimum)
     - 0.15 / 0.15
   * - Gated data NOR2, NAND2
     - 0.3 / 0.8 series, 0.5 series / 0.5
   * - Domino precharge, each leg, footer
     - 0.5 (PMOS), 0.5, 1.0
   * - Domino output inverter, keeper
     - 0.4 / 0.8, 0.15 (PMOS)

Hits follow the plan's single-event model. A double-exponential current (5 ps
rise and 50 ps fall time constants, Q = I x 45 ps) lands 1 ns after ``GATE``
falls, and ``D`` moves to the complement of the stored value 0.5 ns before it. A
node at 1 is pulled down and a node at 0 is pulled up. A local clock net is hit
in the direction that opens its gates (``g`` up, ``gb`` down), because the other
direction only drives the net past its own rail. A run counts as a flip when
any of ``X1`` to ``X4`` or ``Q`` is not back at its stored value 2 ns after the
hit. The state 4 ns after the hit was the same in every run. The deck's
integral of the hit current on ``X1`` is 1005 fC for 1000 fC asked.

Results
-------

Every figure below comes from one command, run from the repository root with
the project's virtual environment::

    .venv/bin/python doc/review/second_review.py

It makes 215 ngspice runs on two workers in about 100 s and leaves the run
folders in ``build/review/``. Nothing is random, and each bisection stops after
a fixed 10 steps once its bracket is checked.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Case
     - Claim
     - Result
   * - S1
     - A hit on one half of a two-way split local clock writes two nodes and
       flips the latch, and one inverter pair per node cures it.
     - Held. 30 fC flips the latch in one of the two stored states, for either
       ring direction. One pair per node held every hit up to 300 fC.
   * - S2
     - Layout only.
     - Not simulated.
   * - S3
     - ``A`` falling after ``CLK`` rises leaves ``X`` high until ``CLK``
       falls.
     - Held. ``X`` stays at 1.200 V. At 96.6 ps slews ``A`` must fall no
       later than 77 ps after ``CLK`` rises for ``DYN`` to stay above 90% of
       VDD.
   * - S4
     - Adjacent nodes hit together flip the latch.
     - Held. Each adjacent pair flips at 5.1 to 5.2 fC in one stored state,
       below the listed sensitive pairs (11 to 14 fC).
   * - S5
     - Reset while ``CLK`` is low draws static current through every node.
     - Held. 251 uA per master stage with ``D`` high (47 to 78 uA per node),
       and the nodes stay near the data value. Gated data buffers leave
       0.03 uA.

S1. Split local clock
~~~~~~~~~~~~~~~~~~~~~

Every net of a half gave the same result, so the rows below group them. The
full table is printed by the script.

.. list-table::
   :header-rows: 1
   :widths: 24 10 24 11 11 10 10

   * - Local clock
     - Ring
     - Nets hit
     - 0101, 30 fC
     - 0101, 300 fC
     - 1010, 30 fC
     - 1010, 300 fC
   * - two halves
     - 0
     - ``g12``, ``gb12``, ``g34``, ``gb34``
     - 4 of 4 flip
     - 4 of 4 flip
     - held
     - held
   * - two halves
     - 1
     - ``g12``, ``gb12``, ``g34``, ``gb34``
     - held
     - held
     - 4 of 4 flip
     - 4 of 4 flip
   * - one pair per node
     - 0
     - ``g1`` to ``g4``, ``gb1`` to ``gb4``
     - held
     - held
     - held
     - held

A hit on either half writes two adjacent nodes. After the write the two
written nodes either cut off each other's restoring devices and keep the wrong
values, while the other two nodes follow them, or the two unwritten nodes do so
and keep the right values. Which of the two happens follows from which gates
each node drives. It is set by the stored state and the direction of the ring,
and every two-way split fails in one of the two states. With ``X1`` and ``X3``
renamed, the reversed ring is the other two-way split (``X2`` with ``X3`` and
``X4`` with ``X1``), so both splits that keep the listed sensitive pairs apart
are covered. The claim is wrong only in saying that both states fail.

One inverter pair per node writes one node at a time, and the ring restores it
once the gate closes, even after a 300 fC hit.

S3. Input falling after CLK rises
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``A`` falling 200 ps after ``CLK`` rises (96.6 ps slew on both, B, C and D
low), ``DYN`` has already discharged and nothing recharges it before ``CLK``
falls.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - V(X) 300 ps after ``A`` falls
     - 1.200 V
   * - V(X) at the end of evaluation
     - 1.200 V
   * - V(DYN) at the end of evaluation
     - 0.005 V
   * - V(X) after ``CLK`` falls
     - 0.000 V

The setup from ``A`` falling (50%) to ``CLK`` rising (50%) was found by
bisection between 500 ps and -200 ps, at 10 fF and 96.6 ps slews. A negative
setup means ``A`` may fall that long after ``CLK`` rises.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Criterion
     - Passes at
     - Fails at
   * - ``DYN`` stays above 90% of VDD
     - -77.0 ps
     - -77.6 ps
   * - ``X`` stays below 10% of VDD
     - -136.4 ps
     - -137.1 ps
   * - ``X`` is low at the end of evaluation
     - -148.7 ps
     - -149.4 ps

The figures hold for this load and slew only. At the ``X`` limit ``DYN`` dips
to about 0.48 V before the keeper restores it, so we take the ``DYN`` figure as
the usable one. The gate computes its function only for inputs that do not
fall while ``CLK`` is high.

S4. Adjacent node pairs
~~~~~~~~~~~~~~~~~~~~~~~

Both nodes of a pair were hit at the same instant with equal charge. The least
charge that flips the latch was found by bisection between 1 and 1000 fC on a
geometric scale, on the plan's latch (two halves, ring 0) holding with ``GATE``
low.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Nodes hit
     - Holding 0101 (fC)
     - Holding 1010 (fC)
   * - ``X1``, ``X2``
     - 5.15
     - above 1000
   * - ``X2``, ``X3``
     - above 1000
     - 5.15
   * - ``X3``, ``X4``
     - 5.19
     - above 1000
   * - ``X4``, ``X1``
     - above 1000
     - 5.12
   * - ``X1``, ``X3``
     - 13.7
     - 12.1
   * - ``X2``, ``X4``
     - 11.1
     - 12.4
   * - any single node
     - above 1000
     - above 1000

Each figure is the least charge seen to flip, and the bracket below it held
within 1%. The adjacent pairs fail in the states the review named, by
the same mechanism as S1, and at less than half the charge of the listed
sensitive pairs. That is also below the 13.6 fC found for a slave node of
``sg13g2_dfrbp_1`` in the design review of the architecture (R12). With the
ring reversed, the same pairs are expected to fail in the other state. Every
pair of the four nodes is therefore sensitive in some state.

S5. Flip-flop reset while the master is transparent
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The master stage was held with ``RESET_B`` low from 1 ns. Currents are the
mean from 3 to 4 ns, and node voltages are taken at 4 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 14 24 20 12

   * - Data path
     - D
     - CLK
     - Supply (uA)
     - Reset devices M1..M4 (uA)
     - M1..M4 (V)
     - Reset value
   * - plan
     - high
     - low
     - 250.68
     - 78.4, 46.9, 78.4, 46.9
     - 0.91, 0.11, 0.91, 0.11
     - no
   * - plan
     - low
     - low
     - 0.00
     - 0.0 each
     - 0.00, 1.20, 0.00, 1.20
     - yes
   * - gated data
     - high
     - low
     - 0.03
     - 0.0 each
     - 0.00, 1.20, 0.00, 1.20
     - yes
   * - gated data
     - low
     - low
     - 0.01
     - 0.1 or less
     - 0.00, 1.20, 0.00, 1.20
     - yes
   * - plan
     - high
     - high
     - 0.00
     - 0.1 or less
     - 0.00, 1.20, 0.00, 1.20
     - yes
   * - gated data
     - high
     - high
     - 0.03
     - 0.1 or less
     - 0.00, 1.20, 0.00, 1.20
     - yes

With ``D`` high the data buffer and transmission gate of each node outdrive the
minimum reset device, so the node stays near the data value and the reset
device conducts its saturation current for as long as reset lasts. The figure
per node is below the claimed 100 uA at minimum width, and a wider reset device
will draw more. The gated data buffers write the reset value through the open gates
and remove the current, and before reset both versions wrote ``D`` = 1 as
1010. With ``CLK`` high the master is opaque, and the minimum reset devices
alone took it from 1010 to 0101 in both versions.

Not simulated
-------------

- S2 and every drawn or extracted cell. The figures must be repeated on the
  extracted netlists.
- The ss and ff corners, and mismatch.
- Hits on reset and data nets, and on the flip-flop's clock nets. The split
  reset buffers write the reset value into an adjacent pair, the same
  mechanism as S1, so they are expected to fail in one state unless they are
  split per node.
- The slave stage, and the flip-flop in both clock phases (R8).
- S4 on the reversed ring, and the other direction of the clock net hits.
- Other domino loads and slews.

Consequences for the plan
-------------------------

- Local clock and reset buffers must be split per node, four per DICE stage.
  The upset fault's reference latch that must hold 300 fC (R6) is then the
  four-way latch, since the two-way latch flips at 30 fC.
- All six pairs of a DICE stage's four nodes are sensitive pairs and belong
  in ``tech/hardening.toml`` and the critical charge table. An adjacent pair
  flips only when the PMOS drain of one node and the NMOS drain of the other
  collect together, so its spacing could be measured between those drains
  alone, across the device bands.
- An input of a domino cell must not fall while ``CLK`` is high, beyond the
  window above. The block's timing must guarantee it for the latch outputs
  that feed the domino gates.
- The flip-flop's data buffers must drive the reset value while ``RESET_B`` is
  low, each gated by its own node's reset net.
