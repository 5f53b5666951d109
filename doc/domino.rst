Domino OR4 cells
================

The hit-OR tree is built from two domino OR4 gates, both with the function
``X = CLK & (A | B | C | D)``. ``ek_dor4_foot_1`` is a footed domino gate and
``ek_dor4_fdst_1`` is the same gate with the stacked pair ``N2``/``N3`` of Low
power domino logic circuits in deep-submicron technology using CMOS (section 3,
FDSTDL). The schematics are written by hand in ``schematics/``. The circuit,
stack and sizing figures of this note come from those schematics at tt (1.20 V,
25 C) and ss (1.08 V, 125 C), and the layout and characterisation figures from
the drawn and extracted cells.

Circuits
--------

While ``CLK`` is low, the precharge PMOS pulls ``DYN`` to VDD and the output
inverter holds ``X`` low, which turns the keeper on. When ``CLK`` rises the
footer connects ``FOOT`` to VSS, and any input that is high discharges ``DYN``
through its leg, so ``X`` rises and turns the keeper off. With every input low
the keeper holds ``DYN`` against leakage and input noise until ``CLK`` falls.
An input must not fall while ``CLK`` is high once the gate has evaluated,
because ``DYN`` stays discharged until the next precharge.

In ``ek_dor4_fdst_1``, ``N2`` (gate on ``FOOT``) and ``N3`` (gate on ``X``) are
placed in series from ``DYN`` through ``MID`` to VSS. The section below gives
the runs that chose this connection.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``A``, ``B``, ``C``, ``D``
     - input
     - data, one leg each
   * - ``CLK``
     - input
     - precharge while low, evaluation while high
   * - ``X``
     - output
     - ``CLK & (A | B | C | D)``
   * - ``VDD``, ``VSS``
     - supply
     -

Both cells share every device but the stack. All lengths are 0.13 um except the
keeper's, and every device has one finger except the footer, whose two equal
fingers share one ``FOOT`` column (``w`` is the total of both, as in the kit's
CDL).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - ``MPRE``
     - ``sg13_lv_pmos``
     - ``DYN``, ``CLK``, ``VDD``
     - 0.5
     - 0.13
     - 1
   * - ``MKEEP``
     - ``sg13_lv_pmos``
     - ``DYN``, ``X``, ``VDD``
     - 0.15
     - 0.5
     - 1
   * - ``MNA`` to ``MND``
     - ``sg13_lv_nmos``
     - ``DYN``, input, ``FOOT``
     - 0.65
     - 0.13
     - 1
   * - ``MFOOT``
     - ``sg13_lv_nmos``
     - ``FOOT``, ``CLK``, ``VSS``
     - 2.0
     - 0.13
     - 2
   * - ``MPOUT``
     - ``sg13_lv_pmos``
     - ``X``, ``DYN``, ``VDD``
     - 1.88
     - 0.13
     - 1
   * - ``MNOUT``
     - ``sg13_lv_nmos``
     - ``X``, ``DYN``, ``VSS``
     - 0.4
     - 0.13
     - 1
   * - ``MN2`` (FDSTDL only)
     - ``sg13_lv_nmos``
     - ``DYN``, ``FOOT``, ``MID``
     - 0.15
     - 0.13
     - 1
   * - ``MN3`` (FDSTDL only)
     - ``sg13_lv_nmos``
     - ``MID``, ``X``, ``VSS``
     - 0.15
     - 0.13
     - 1

The keeper ratio K = Wkeep/Weval, with Weval the width of one leg, is
0.15/0.65 = 0.231 in both cells, with the keeper at L = 0.5 um.

FDSTDL stack
------------

Section 3 of the paper puts ``N2`` and ``N3`` in the output section but its
Fig. 10 is not in the text we hold, so the stack's drain end is open (finding
R10). We simulated two readings beside the footed gate, with the sizes above:

- In reading A, ``N2`` runs from ``DYN`` to ``MID``, so the stack runs from
  ``DYN`` to VSS.
- In reading B, ``N2`` runs from ``FOOT`` to ``MID``, so the stack sits beside
  the footer and ``N2`` is a diode on ``FOOT``.

Each reading was also run with a wide stack (``N2`` 1.08 um, the largest NMOS
finger, and ``N3`` 0.65 um, the leg width), near the paper's 3 to 1 ratio.

Every run drives 23.4 fF with 96.6 ps (20-80%) ramps. ``CLK`` rises at 1 ns and
``A`` rises 1 ns later. ``CLK`` falls at 6 ns with ``A`` still high, and the
precharge figures are read at 8.5 ns. The charge through ``N2`` is the integral
of its drain current (a 0 V source in series) while ``CLK`` is high, and the
peak current is taken from ``CLK`` falling to mid precharge. Standby power is the
mean power from VDD over 20 cycles at 100 MHz with every input low. Leakage is
the same power with ``CLK`` held low and then held high. All figures come from
``python -m emberkeep.benches.fdstdl_readings`` (30 runs in 16 s on 3 workers),
which writes ``build/study/fdstdl_readings.txt``.

.. list-table:: Evaluation with ``A`` rising, and precharge with ``A`` held high
   :header-rows: 1

   * - Circuit
     - Corner
     - tpHH (ps)
     - ``FOOT`` peak (mV)
     - ``FOOT`` mid (uV)
     - Q(``N2``) (fC)
     - ``FOOT`` in precharge (V)
     - ``X`` in precharge (mV)
     - ``N2`` peak (uA)
     - CLK to ``X`` fall (ps)
   * - footed
     - tt
     - 131.7
     - 52.7
     - 0.04
     -
     - 0.786
     - 0.000
     -
     - 278.9
   * - A
     - tt
     - 132.9
     - 52.9
     - 0.04
     - -0.171
     - 0.787
     - 0.005
     - 6.64
     - 287.9
   * - B
     - tt
     - 132.0
     - 52.7
     - 0.04
     - -0.013
     - 0.780
     - 0.005
     - 3.92
     - 283.3
   * - footed
     - ss
     - 187.7
     - 55.2
     - 0.12
     -
     - 0.688
     - 0.003
     -
     - 429.8
   * - A
     - ss
     - 189.5
     - 54.8
     - 0.12
     - -0.163
     - 0.688
     - 0.012
     - 2.07
     - 439.5
   * - B
     - ss
     - 188.2
     - 55.1
     - 0.12
     - -0.016
     - 0.679
     - 0.012
     - 1.32
     - 435.2
   * - A, wide stack
     - tt
     - 138.4
     - 53.3
     - 0.04
     - -1.115
     - 0.793
     - 0.018
     - 23.00
     - 321.9
   * - B, wide stack
     - tt
     - 133.2
     - 52.8
     - 0.04
     - -0.065
     - 0.767
     - 0.022
     - 9.11
     - 297.3

.. list-table:: Power with every input low
   :header-rows: 1

   * - Circuit
     - Corner
     - Standby (nW)
     - Least ``FOOT`` (mV)
     - Leakage, ``CLK`` low (pW)
     - Leakage, ``CLK`` high (pW)
   * - footed
     - tt
     - 3.517
     - -148.7
     - 122.7
     - 165.6
   * - A
     - tt
     - 3.240
     - -144.3
     - 124.2
     - 166.3
   * - B
     - tt
     - 3.172
     - -144.4
     - 123.5
     - 165.6
   * - footed
     - ss
     - 7.495
     - -136.0
     - 880.2
     - 1206.9
   * - A
     - ss
     - 7.083
     - -132.2
     - 890.9
     - 1211.9
   * - B
     - ss
     - 6.999
     - -131.9
     - 885.7
     - 1206.9
   * - A, wide stack
     - tt
     - 2.512
     - -124.3
     - 127.3
     - 168.7
   * - B, wide stack
     - tt
     - 2.085
     - -126.7
     - 125.0
     - 165.6

What the stack does, in both readings:

- In evaluation ``FOOT`` peaks at 53 to 55 mV as ``DYN`` discharges and is back
  near 0 V by mid evaluation, so ``N2`` never turns on. The charge through
  ``N2`` is the displacement current of its drain as ``DYN`` falls (negative
  means out of the drain), not conduction. The stack adds nothing to the
  evaluation, and reading A costs 1.2 ps (tt) and 1.8 ps (ss) of tpHH.
- In precharge with ``A`` high, ``FOOT`` follows ``DYN`` through the leg to
  0.79 V (tt) and 0.69 V (ss) while ``X`` is low, so ``N2`` is on and ``N3`` is
  off, as section 3 says.
- Just after ``CLK`` falls ``X`` is still high, so ``N3`` is still on and the
  stack conducts against the precharge until ``X`` falls. This peaks at 6.6 uA
  in reading A and 3.9 uA in reading B at tt, and delays ``X`` falling by 9.0 ps
  and 4.4 ps.
- Standby power with the clock running is lower than the footed gate's, by 7.9%
  (tt) and 5.5% (ss) in reading A and by 9.8% and 6.6% in reading B. Leakage
  with the clock held is higher, by 1.2% with ``CLK`` low and 0.4% with
  ``CLK`` high in reading A. The saving is therefore not the stacking effect
  that section 3 describes.
- Our explanation of the saving, read from the table and not tested apart, is
  this. When ``CLK`` falls, the footer's gate to drain capacitance pulls
  ``FOOT`` below VSS (to -149 mV at tt in the footed gate), the legs conduct
  from ``DYN`` until ``FOOT`` recovers, and the precharge draws that charge
  from VDD. The gate of ``N2`` adds capacitance to ``FOOT`` and makes the dip
  smaller (-144 mV). The footed gate has the deepest dip and the most standby
  power, and the wide stacks the shallowest dips and the least (-124 mV and
  29% less in reading A), at 5.5 ps more tpHH than the narrow stack and 3.5
  times its contention current.

Both readings have ``N2`` on and ``N3`` off in precharge with an input high.
Neither leaks less than the footed gate with the clock held, which is the plan's
measure of section 3's claim, though both draw less standby power with the
clock running. So neither reading behaves fully as section 3 describes. We draw
reading A, the stack from ``DYN`` to VSS, because it is the reading closest to
the text. Section 3 puts
the pair in the output section with the keeper and the inverter, and the CEDL
gate of section 2, from which the pair comes, stacks it between the dynamic node
and ground. The script makes the same choice from the table. Note that the
drawn cell is, in effect, a footed gate with more capacitance on ``FOOT`` and a
stack that fights the precharge for a few hundred picoseconds. The stack stays
at the least width (0.15 um), because it carries no charge in evaluation and a
wider stack only adds contention, delay and area.

Sizing
------

The legs, footer, precharge device and output inverter were set from trial runs
of tpHH at tt and ss. Those trials were not kept as a script, so only the chosen
sizes are given here with figures. The choices are:

- The legs are 0.65 um wide, about 40% of the gate width behind one input of
  ``sg13g2_or4_1`` (0.55 um NMOS and 1.0 um PMOS), so each input loads less
  than the kit's.
- The footer has two 1.0 um fingers, just inside the 1.08 um band.
- The output PMOS is 1.88 um, the largest PMOS finger, because the rising ``X``
  sets tpHH. The output NMOS (0.4 um) only precharges ``X``.
- The precharge PMOS is 0.5 um, so that on the schematic ``X`` falls within
  0.3 ns (tt) and 0.45 ns (ss) of ``CLK`` falling with an input held high. The
  extracted cells miss that target by up to 5%: with ``A`` alone held high they
  take 289.4 ps (footed) and 305.9 ps (FDSTDL) at tt, and 449.6 ps and 471.6 ps
  at ss (the R9 table below).

Keeper sweep
~~~~~~~~~~~~

``python -m emberkeep.benches.keeper_sweep`` runs both cells with the keeper
at widths of 0.15 to 0.9 um at L = 0.13 um, and at 0.15 um with lengths of 0.2
to 2.0 um, at tt and ss. For each point it finds the DC noise (8 halvings after
checking 0 V and VDD), the unity noise gain (12 halvings after checking full
swing), keeper hold, tpHH and average power over 20 cycles at 100 MHz with ``A``
changing in every precharge. It writes ``build/study/keeper_sweep.txt`` and the
plot below (1384 runs in 308 s on 3 workers). The x axis is the keeper's width
scaled to L = 0.13 um, W x 0.13/L, which orders the keepers by drive.

.. image:: domino_keeper_sweep.png
   :alt: DC noise, unity noise gain, tpHH and average power against keeper drive

As in the paper's Fig. 2, a stronger keeper costs delay and power. Every keeper
in the sweep meets the three rows at both corners. The DC noise row is the one
that a weaker keeper approaches, while keeper hold stays above 99.9%. A
full-swing pulse no longer crosses unity gain at ss from a 0.6 um keeper upward,
so those points report VDD (finding R13). Lengthening the minimum keeper weakens
it, and tpHH and power fall until L = 0.4 to 0.5 um. Beyond that the keeper's
gate on ``X`` adds load, so tpHH and power rise again while the DC noise still
falls. The 2.0 um keeper still meets the DC row at ss with 0.308 V.

The keeper is the weakest that meets every row at both corners among keepers of
at most 0.5 um length: W = 0.15 um, L = 0.5 um (K = 0.231) for both cells. The
longer keepers are weaker still and also meet the rows, but they are slower
and draw more power, and the 2.0 um keeper keeps only 8 mV of the DC noise row
at ss, so they are not taken. Both cells would hold a 2.0 um keeper at their
present width, so row width plays no part in the choice (finding D4).

.. list-table:: Keeper sweep, ``ek_dor4_foot_1``
   :header-rows: 1

   * - Keeper W/L (um)
     - DC noise tt, ss (V)
     - Unity noise gain tt, ss (V)
     - tpHH tt, ss (ps)
     - Average power tt, ss (uW)
   * - 0.15/0.13
     - 0.492, 0.451
     - 0.843, 0.871
     - 141.6, 198.7
     - 3.068, 2.457
   * - 0.6/0.13
     - 0.572, 0.536
     - 0.997, at least 1.08
     - 184.0, 275.6
     - 3.631, 2.955
   * - 0.15/0.5
     - 0.408, 0.371
     - 0.768, 0.802
     - 131.7, 187.7
     - 2.980, 2.406
   * - 0.15/2.0
     - 0.352, 0.308
     - 0.770, 0.813
     - 137.5, 197.2
     - 3.138, 2.524

Figures of the chosen sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

DC noise, unity noise gain, keeper hold, tpHH and average power are the sweep's
points at W = 0.15 um, L = 0.5 um. Standby power is from
``fdstdl_readings`` (rows footed and A). The kit's tpHH is the ``A`` to ``X``
``cell_rise`` of ``sg13g2_or4_1`` at 0.0966 ns and 0.0234 pF in
``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ek_dor4_foot_1`` tt
     - ``ek_dor4_foot_1`` ss
     - ``ek_dor4_fdst_1`` tt
     - ``ek_dor4_fdst_1`` ss
   * - DC noise (V)
     - at least 0.30
     - 0.408
     - 0.371
     - 0.408
     - 0.371
   * - Unity noise gain (V)
     - at least 0.6
     - 0.768
     - 0.802
     - 0.771
     - 0.806
   * - Keeper hold (% of VDD)
     - at least 90
     - 99.996
     - 99.998
     - 99.998
     - 99.998
   * - tpHH (ps)
     -
     - 131.7
     - 187.7
     - 132.9
     - 189.5
   * - ``sg13g2_or4_1`` tpHH (ps)
     -
     - 180.1
     - 261.1
     - 180.1
     - 261.1
   * - Average power (uW)
     -
     - 2.980
     - 2.406
     - 3.079
     - 2.466
   * - Standby power (nW)
     -
     - 3.517
     - 7.495
     - 3.240
     - 7.083

On the schematics both cells evaluate 26% to 28% faster than
``sg13g2_or4_1`` at both corners. The committed Liberty of the extracted cells
gives ``A`` to ``X`` at the same point as 139.7 ps (footed) and 142.4 ps
(FDSTDL) at tt and 202.0 ps and 206.5 ps at ss, 21% to 23% faster than the
kit's cell.
``make sizing`` runs both scripts, in 327 s on this machine.

Layout
------

``src/emberkeep/cells/domino.py`` draws both cells on the row template from the
sizes in ``src/emberkeep/cells/__init__.py``, which are the schematic's. All NMOS
devices share one diffusion chain and all PMOS devices another, so the cells
need no contact of their own between devices. From left to right:

.. list-table::
   :header-rows: 1

   * - Band
     - Chain (diffusion nets in brackets)
   * - NMOS
     - [``DYN``] ``A`` [``FOOT``] ``B`` [``DYN``] ``C`` [``FOOT``] ``D`` [``DYN``],
       then ``N2`` [``MID``] ``N3`` in the FDSTDL cell or a diffusion gap in the
       footed one, then [``VSS``] ``CLK`` [``FOOT``] ``CLK`` [``VSS``] inverter
       [``X``]
   * - PMOS
     - [``VDD``] precharge [``DYN``] keeper [``VDD``] inverter [``X``], with
       precharge and keeper exchanged in the FDSTDL cell

Ending the legs on ``DYN`` lets the FDSTDL stack run from the last leg's ``DYN``
column to the footer's first ``VSS`` column with no contact of its own, and
``MID`` is left without a contact. The two footer fingers share one ``FOOT``
column and one poly pad, and the inverter shares the footer's second ``VSS``
column. Where neighbouring gates differ in width, the taller diffusion keeps
``Gat.d`` from the shorter gate's poly.

Metal1 runs along the cell at fixed heights. ``DYN`` runs under the NMOS band
(0.44 to 0.65 um), ``FOOT`` over it (1.185 to 1.395 um), and ``DYN`` again over
the PMOS pads (3.56 to 3.77 um). ``CLK`` (2.09 to 2.30 um) and ``X`` (2.48 to
2.64 um) cross the middle strips. Because ``DYN`` runs under the legs, the
``VSS`` columns stay outside its span, and ``N2``'s gate drops straight onto
``FOOT`` from its pad. The two ``DYN`` runs are joined by Metal2 links on their
own site-centre tracks, one left of ``A`` and one on the inverter's pad. In the
FDSTDL cell ``X`` runs left to ``N3``, so ``CLK`` hops over it in Metal2 beside the
precharge pad. Metal2 lies only on Metal2 tracks and belongs to ``OBS`` in the
LEF, which moves Magic's Metal2 of a pin net into ``OBS``, so the pins stay on
Metal1 as the template requires.

The pads of ``A`` to ``D`` lie on consecutive Metal2 tracks and ``CLK``'s two
tracks further on, each
0.29 um wide and long enough below the gate contact for a ``Via1`` on the track at
y = 1.68 um. ``X`` is a vertical Metal1 wire on its own track. ``DYN`` and ``FOOT``
are labelled on their runs in the top cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - ``sg13g2_or4_1`` (um2)
     - Ratio
   * - ``ek_dor4_foot_1``
     - 12
     - 33.869
     - 14.515
     - 2.33
   * - ``ek_dor4_fdst_1``
     - 13
     - 36.691
     - 14.515
     - 2.53

The areas are the figures ``CELL.area_um2`` of ``signoff run
signoff/ember_keep.toml``, and the kit's area is the one in its Liberty. The
FDSTDL cell is 13 sites wide, so reserved column 12 falls in its last site,
where the right edge strip serves it and no vertical strip is drawn (finding
T1, doc/template.rst). Its devices and Metal1 end left of that column, and the
last site holds only the rail, middle and edge strips. The generators refuse
device diffusion, gates and poly near the vertical strips of an inner column,
and the legs must be at least 0.58 um wide for the FDSTDL cell to fit left of
column 12 (narrower legs need a contact tab, which widens the chain). Both cells are clean in the kit's DRC, abutment, netgen LVS and LEF
checks of signoff, and the kit's KLayout LVS matches them
(``python -m emberkeep.checks.klvs``).

Characterisation
----------------

The domino OR gates ``ek_dor4_foot_1`` and ``ek_dor4_fdst_1`` compute ``X = CLK & (A | B | C | D)``.
``DYN`` is precharged high while ``CLK`` is low and can only fall while ``CLK`` is high, so ``X``
rises through an input or the clock and falls only through the precharge.
``characterise/domino.py`` characterises such a gate on the engine of the combinational cells
(sessions, table sweeps, the worker pool and the energy rule of doc/characterisation.rst). ``make lib``
sends every cell whose family in ``cells.toml`` is ``domino_footed`` or ``domino_fdstdl`` there. The
clock is found from the function as the one input that gates the OR of all the others, and any other
function stops the build.

Arcs
~~~~

Every measured state is a table sweep of its own on the 7 by 7 grid, with ``X`` loaded by the table load.

.. list-table::
   :header-rows: 1

   * - Arc
     - ``timing_type``
     - ``when``
     - Tables
     - Measured edge
   * - ``A`` .. ``D`` to ``X``
     - ``combinational_rise``
     - ``CLK``
     - ``cell_rise``, ``rise_transition``, ``rise_power``
     - Every input starts low with ``CLK`` low. ``CLK`` rises at 20 ps at the fastest grid slew
       (18.6 ps), and the input rises 200 ps after that edge has ended.
   * - ``CLK`` to ``X`` rising
     - ``combinational_rise``
     - ``A&!B&!C&!D|!A&B&!C&!D|!A&!B&C&!D|!A&!B&!C&D``
     - ``cell_rise``, ``rise_transition``, ``rise_power``
     - ``CLK`` rises with one input high, a sweep for each input. Each point takes the slowest of the
       four and the slew of that same sweep.
   * - ``CLK`` to ``X`` falling
     - ``combinational_fall``
     - ``A&B&C&D``
     - ``cell_fall``, ``fall_transition``, ``fall_power``
     - ``CLK`` falls with every data input held high through the edge.

All arcs are ``positive_unate``. ``X`` must start every measured edge within 0.5% of its rail, low for
the two rising arcs and high for the precharge, or the sweep stops with the voltage it found. A rising
input therefore always meets a gate that was precharged and is evaluating.

The clock arcs carry the states they were measured in because signoff's arcs check compares a table
with the slowest side state that its ``when`` allows, taken from a sample of states. Without a
condition the sample held states with two or more inputs high, whose rise is faster than one input
alone, and precharge states without all four inputs high, whose fall is faster than the held state.
The data input arcs could lose their ``when`` and still pass, because ``CLK`` high and the other inputs
low is the only state in which they switch ``X``.

The Verilog model holds the function as an ``assign`` and one ``specify`` path per arc, each with the
table's value at the middle of the grid. A path with only a rise table has one delay. Because every
path of the domino cells has a condition, each pin also gets an ``ifnone`` path with the slowest delay
of each edge, so that ``CLK`` rising with two or more inputs high still has a delay.

Precharge side states (R9)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding every data input high is taken to be the slowest precharge. The command below checks it once,
at 0.0966 ns and 0.0234 pF, against ``A`` alone held high and against every data input falling with
``CLK`` at the same slew. It prints the three delays and fails if the held state is not the slowest.
It reads the extracted netlist ``build/extracted/CELL.spice``::

    python -m emberkeep.characterise.domino --r9 CELL --corner tt    (and --corner ss)

.. list-table:: ``CLK`` falling to ``X`` falling at 0.0966 ns and 0.0234 pF, extracted cells
   :header-rows: 1

   * - Cell
     - Corner
     - Every input held high (ps)
     - ``A`` alone high (ps)
     - Inputs fall with ``CLK`` (ps)
   * - ``ek_dor4_foot_1``
     - tt
     - 299.3
     - 289.4
     - 273.4
   * - ``ek_dor4_foot_1``
     - ss
     - 463.5
     - 449.6
     - 425.8
   * - ``ek_dor4_fdst_1``
     - tt
     - 321.9
     - 305.9
     - 279.8
   * - ``ek_dor4_fdst_1``
     - ss
     - 492.6
     - 471.6
     - 436.5

The held state is 3.1% to 5.2% slower than one input high at this point, and on a hand-written test
netlist it was up to 10.3% slower elsewhere on the tt grid. signoff's tolerance is 5% or 2 ps, so its
arcs check alone would miss a precharge table built with one input high at most points, and this check
stands in for it. The domino study's tpLL lets the inputs fall with ``CLK`` and is never compared with the
Liberty arc. The FDSTDL cell precharges 6% to 8% slower than the footed one, because its stack holds
``DYN`` down until ``X`` falls.

Leakage and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leakage is given for all 32 states of ``A`` .. ``D`` and ``CLK`` as the power delivered by every
source, as for combinational cells, and ``cell_leakage_power`` is their mean. With ``CLK`` high and
every input low the gate must hold its precharge through the keeper. An operating point found from
nothing puts ``DYN`` near 0.45 V with ``X`` high and the output stage conducting, which reads as
microwatts. Each leakage run therefore starts the solver from ``DYN`` at VDD with a ``.nodeset``, and
every state must find ``DYN`` within 5% of the rail the function gives it (high unless the gate has
evaluated). ``tests/test_domino_char.py`` starts from 0 V once and expects that state to be refused.

Pin capacitance is the charge over swing at 0.0966 ns and 0.0234 pF, as for combinational cells, from
one run of each measured edge of the pin's arcs at that point. A data input has no falling arc, so it
falls once more while ``CLK`` is low, where ``X`` does not move. The rise and fall values are the mean
over their edges, and ``capacitance`` is the mean of the two.

signoff on the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ember_keep.toml`` re-simulates the Liberty of both extracted cells at tt and ss,
with ``precharge = "!CLK"`` for each in the configuration. Logic, liberty and arcs pass for both
(106 arcs items in the library). Some of its arcs items for ``ek_dor4_foot_1`` at tt:

==============================================  ==========  ================
Item                                            Liberty     ngspice
==============================================  ==========  ================
``A`` to ``X``, 174 ps, 1 fF                    125.6 ps    124.9 ps
``C`` to ``X``, 96.6 ps, 64.8 fF                210.1 ps    209.6 ps
``CLK`` to ``X`` rise, 96.6 ps, 180 fF          396.5 ps    396.8 ps
``CLK`` to ``X`` fall, 18.6 ps, 39 fF           334.5 ps    334.6 ps
energy of ``X`` from ``CLK``, 18.6 ps, 1 fF     25.08 fJ    25.1 fJ
capacitance of ``A``                            1.201 fF    0.9121 to 1.467 fF
leakage with ``CLK`` high, inputs low           232.1 pW    232.1 pW
==============================================  ==========  ================

signoff trial
~~~~~~~~~~~~~

Before the layouts exist the Liberty and Verilog were tried on a ``models`` configuration under
``build/trial/`` (not committed): kit ``ihp-sg13g2``, the tt and ss corners of
``signoff/ember_keep.limits.toml``, ``[library] cells = ["ek_dor4_foot_1"]``,
``netlist = "tests/cases/characterise/dor4_foot.spice"``, the built Verilog, and a ``[[cell]]`` with
``precharge = "!CLK"``. ``signoff run build/trial/trial.toml --only logic,liberty,arcs -v`` passed
logic (99 steps at each corner), liberty (OpenSTA and Yosys with no complaint, the ``specify`` delays
inside their tables) and arcs (68 items) with the forms above. Some of its arcs items at tt:

==============================================  ==========  ================
Item                                            Liberty     ngspice
==============================================  ==========  ================
``A`` to ``X``, 174 ps, 1 fF                    160.1 ps    160.1 ps
``CLK`` to ``X`` rise, 96.6 ps, 180 fF          904.3 ps    906.6 ps
``CLK`` to ``X`` fall, 18.6 ps, 39 fF           296.2 ps    296.2 ps
energy of ``X`` from ``CLK``, 18.6 ps, 1 fF     19.75 fJ    19.76 fJ
capacitance of ``A``                            0.8669 fF   0.5844 to 1.131 fF
capacitance of ``CLK``                          3.343 fF    2.483 to 3.408 fF
leakage with ``CLK`` high, inputs low (ss)      640.2 pW    640.2 pW
==============================================  ==========  ================

The other forms tried on the same tables all passed as well, which shows how little the check
separates them on this netlist.

- With one ``combinational`` arc from ``CLK`` and no ``when``, the held table's fall of 190.6 ps at
  174 ps and 1 fF was compared with two sampled states at 178.8 to 183.4 ps.
- With that arc's fall table taken with ``A`` alone high, 178.9 ps was compared with the same
  178.8 to 183.4 ps, so the mistake of finding R9 went unseen.
- The one-input table under ``when : "A&B&C&D"`` gave 285.0 ps against 296.3 ps, 3.8% short and
  inside the tolerance.
- With ``when : "A|B|C|D"`` on the rising clock arc, 614.5 ps at 1263 ps and 39 fF was compared with
  581.7 to 587.5 ps, because the sample held only states with two or four inputs high.
- Data input arcs as plain ``combinational`` arcs with rise tables only, or without ``when``, drew no
  complaint.

Cost
~~~~

The plan of one domino cell at one corner is 441 table points (nine sweeps of 49), 32 leakage states
and 13 or 14 capacitance runs. ``make lib`` on the extracted cells printed, on 8 workers::

    characterise: ek_dor4_foot_1 at tt: 486 runs (441 table point, 32 leakage state, 13 capacitance) in 128.3 s of worker time
    characterise: ek_dor4_fdst_1 at tt: 486 runs (441 table point, 32 leakage state, 13 capacitance) in 145.8 s of worker time
    characterise: ek_dor4_foot_1 at ss: 487 runs (441 table point, 32 leakage state, 14 capacitance) in 169.8 s of worker time
    characterise: ek_dor4_fdst_1 at ss: 487 runs (441 table point, 32 leakage state, 14 capacitance) in 202.8 s of worker time

Both domino cells at both corners thus take 647 s of worker time, about 5.4 minutes on two cores, out
of the 25 that the plan allows for the whole library.

Tests
~~~~~

``tests/test_domino_char.py`` runs on the hand-written netlist at tt. It took 28 s on two cores
(``taskset -c 0,1 .venv/bin/python -m pytest -q tests/test_domino_char.py``).

- A 1 by 2 grid (0.0966 ns, 0.0234 and 0.108 pF) of every arc, with leakage and capacitance, goes
  through to Liberty, which is parsed back, and to Verilog, which Icarus compiles.
- One delay of each arc type agrees within 1% with a plain ngspice deck that places its edges
  differently, and the input charge of the same edge within 2%.
- The precharge delay at 18.6 ps and 300 fF lies within 20% of C x VDD / 2 / I, with I the mean
  current of the output NMOS with ``X`` at VDD and at VDD/2 (1.39 ns against 1.27 ns).
- The rising clock arc takes the slowest of four made-up single-input delays in either order, and
  the R9 check is run on made-up delays just either side of the held one and on the real netlist.
- A missing port, a netlist without the cell, an edge that never moves ``X``, an output off its rail
  as the edge starts, and a function that is no domino OR each stop with a message.

Open items
~~~~~~~~~~

- The non-sequential setup constraint from a falling input to rising ``CLK`` (S3) and the Verilog
  that holds ``X`` until ``CLK`` falls come with a later change.
- The domino benches (input spread, noise gain, DC noise, keeper hold and the charge through ``N2``)
  on the extracted cells come with a later change, and their spec rows stand in ``signoff/pending``.

Checks
------

``tests/test_domino_bench.py`` holds the searches and pickers to cases with
the simulator replaced: the halving count, a DC bracket without a passing or a
failing end, a gate that never crosses at full swing (reported as VDD), an
output that stops a hair below the rail (still a crossing), the least ``DYN``
in either sample order, a garbled or missing waveform or measurement, a value
just past each spec limit, the keeper pick in either order and the reading
decision. One test runs ngspice twice: tpHH of ``ek_dor4_foot_1`` at tt by the
bench (131.70 ps) against the same point in a plain deck, read from its
waveform (131.68 ps), within 1%.

``tests/test_domino_layout.py`` holds the generator to its intent: a size just
past each limit stops it with the parameter's name, both cells have their ports
in the schematic's order with ``DYN`` and ``FOOT`` labelled, every signal pin
takes a ``Via1`` with its enclosure on a track crossing clear of other nets,
Metal2 lies only on its tracks, sizes that would need reserved column 12 stop
the build, and Magic's full DRC finds nothing in three other sets of sizes.

Not done yet: the noise, hold and spread benches on the extracted cells, tpLL
with the inputs falling with ``CLK``, the mismatch runs and the check of the
domino input constraint.
