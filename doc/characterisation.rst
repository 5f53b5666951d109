Characterisation
================

The characteriser turns an extracted netlist into Liberty tables by simulation in ngspice. It is
built from four parts.

- A session is one ngspice process in pipe mode on one deck, in its own run folder. The models load
  once, and each run changes parameters with ``alterparam``, resets and runs again. Every line
  ngspice prints is kept in the folder's log, and any sign of a failed run raises ``BuildError``.
- A sweep is one table in one session: every point of a slew by load grid, or of a constraint
  grid. Sweeps run in a pool of ``JOBS`` workers, one thread each, and the pool prints the runs
  done out of the runs planned. A point that needs a second run adds it to the plan.
- A fixture is the cell in its test circuit: a ramp source on every input, built from edges whose
  times are parameters, and a capacitor on every output.
- The step rule sets the largest time step of a run to a twentieth of the faster of the input slew
  and the expected output slew (at least 0.1 ps). The expected slew and span (delay plus slew)
  come from the neighbouring grid point. A run lasts three expected spans past the input ramp and
  is doubled, up to three times, until the output ends within 5% of its rail. Sequential cells
  take the fine step only inside two windows and at most 10 ps outside them (see Flip-flops).

Delay is taken between the 50% crossings of input and output, and slew between the 20% and 80%
crossings of the output. The input is a straight ramp whose 20-80 time is the table slew, so the
full ramp lasts the slew over 0.6.

Library
-------

``make lib`` runs ``python -m emberkeep.characterise.library`` on the netlists that
``signoff extract signoff/ember_keep.toml`` writes to ``build/extracted/``, at every corner of the
configuration, and writes ``build/lib/ember_keep_tt_1p20V_25C.lib``,
``build/lib/ember_keep_ss_1p08V_125C.lib`` and ``build/verilog/CELL.v``. ``make views`` copies them
to ``lib/`` and ``verilog/``, and signoff's rebuilt check holds the copies to a fresh build.

- Combinational arcs. For each input, every state of the other inputs in which that input switches
  the output is a sweep of its own, on both input edges. A table without ``when`` takes, at every
  point, the delay of the slowest state and the slew of that same state. An arc with ``when``
  admits only the states its condition allows. The timing sense follows from the function.
- Tables are 7 by 7 on the kit's grid: input slews 0.0186 to 2.5074 ns and loads 0.001 to
  0.3 pF.
- Internal energy of an output edge is the charge drawn from VDD over the run times VDD, less
  leakage over the run and, on a rising output, less the load's C x VDD^2. On a falling output
  the input's coupling returns charge to VDD, so ``fall_power`` can be negative at fast input
  slews. The sum of both edges is the figure signoff compares.
- Leakage is given for every input state as the power delivered by every source, the inputs
  included, because an input held high feeds gate leakage. ``cell_leakage_power`` is the mean.
- Pin capacitance is the charge the input's source delivers over the swing, at 0.0966 ns and
  0.0234 pF, for each edge, averaged over the side states. The point is read from the table sweep
  where the grid holds it. A grid without it (the kit's inverter grid in the reference run) gets a
  sweep of that point alone for each side state.
- Domino cells (families ``domino_footed`` and ``domino_fdstdl`` in ``cells.toml``) take their own
  arcs, leakage states and pin capacitance, as doc/domino.rst describes.
- Cells whose signoff configuration names a bench in place of logic (``ek_tap_1``, and the strip
  cells of ``signoff/template.toml``) get area, zero leakage, ``dont_touch`` and ``dont_use``, and
  no pins. ``make lib`` also writes the template's library to ``build/template/lib/``.
- Verilog holds the function as an ``assign`` and one specify path per combinational arc, with the
  delays of the tt tables at the middle of the grid (0.3294 ns, 0.0648 pF).

In CI on two cores (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a fresh clone) the step
took 13 s for 200 runs, two sweeps of 49 points and two leakage states per corner for
``ek_inv_2``. signoff then simulated the tables again. Its arcs check gave these points, among
others, from ``signoff run signoff/ember_keep.toml --only arcs -v``.

======  ==========================================  ========  =======
Corner  Item                                        Liberty   ngspice
======  ==========================================  ========  =======
tt      ``A`` to ``Y`` fall delay, 96.6 ps, 180 fF  249.5 ps  249.6 ps
tt      ``A`` to ``Y`` fall slew, 96.6 ps, 180 fF   272.2 ps  273.4 ps
tt      ``A`` to ``Y`` rise delay, 174 ps, 108 fF   233.9 ps  234.2 ps
tt      energy of ``Y``, rise plus fall             5.90 fJ   5.885 fJ
tt      capacitance of ``A``                        7.141 fF  7.139 fF
tt      leakage with ``A`` high                     157 pW    157 pW
ss      ``A`` to ``Y`` rise slew, 174 ps, 300 fF    937.1 ps  943.9 ps
ss      energy of ``Y``, rise plus fall             5.081 fJ  5.067 fJ
======  ==========================================  ========  =======

Two checks stand beside signoff's. ``tests/test_characterise.py`` runs an ideal buffer with a
10 kohm and 2 fF filter and holds its delay and 20-80% slew within 1% of the closed form for a
ramp through an RC, on both edges. ``tests/test_library.py`` compares the committed tt table of
``ek_inv_2`` at 0.0186 ns and 0.3 pF with C x VDD/2 over the mean device current, C from the
load and the extracted capacitors on ``Y``. The tables give 345.6 ps fall and 431.1 ps rise, the
hand figures 333.2 ps and 420.6 ps, so both lie within 4%. The two edges differ by 25%, so the
test's 12% band also catches swapped tables.

Flip-flops
----------

``characterise/sequential.py`` handles a flip-flop on the rising clock edge with an active-low
asynchronous clear. A cell is described by its clock, data and clear pins and its outputs, each
marked as following the data (``Q``) or its complement (``Q_N``). The same description serves
``sg13g2_dfrbp_1`` now and ``ek_dice_dfrq_1`` once it is drawn.

Every run starts from a written state. The preparation writes it once per sweep, in a run of its
own at a 10 ps step: the clear is low at time zero, so the operating point is the cleared state,
and it is released at 20 ps. A stored 1, or a clock that must be high, is written by a clock edge
one preparation step later, and the clock and data then take their levels after another step. The
step is 0.6 ns, and every preparation edge has the fastest grid slew. One nanosecond later every
net of the cell is read from the run's raw file, and each output must be within 5% of its rail.
The measured deck holds each net at that level for the operating point (``.ic``), so every run of
the sweep starts at 20 ps from the state the write left, with no preparation of its own. A node
between two off devices keeps the level it had a moment after the write, as it did when each run
carried the write, and so does any charge the write's edges coupled onto such a node. An output
that does not start within 0.5% of its rail stops the build.

A flip-flop run takes the fine step of the step rule only inside two windows, and at most 10 ps
elsewhere. Each window is a source of breakpoints (a PWL source on a node of its own, up to 200
corners, the unused ones parked past the run), and ngspice lands on every breakpoint. They stand
1.5 fine steps apart.

- The drive window covers the input ramp and 300 ps after it, up to the edge window.
- The edge window covers the forecast 50% crossing of the output, two forecast slews, ten fine
  steps and a tenth of the forecast delay either side. The forecast is a line through the two
  points before it along the row, or down the first column, and in the second column the point
  above moved as its left neighbour moved. A point whose 20% or 80% crossing falls outside the
  window is run again with the window moved onto them, and one still outside after three retries
  stops the build.
- A run takes the windows only where they save steps. ngspice restarts small after each breakpoint
  and takes several steps between two, so a short run is cheaper at the fine step throughout,
  and a window whose breakpoints would stand 10 ps apart takes none.
- A constraint probe has its drive window from 300 ps before the clock's 50% crossing, or from the
  start of a constrained edge of at most 300 ps if that is earlier, to its edge window. The edge
  window covers the output's 50% crossing from one to 1.2 reference delays after the clock's, two
  reference slews and ten fine steps either side, where the 10% criterion is decided.

After the constraints are found, each of them at the fastest slews must lie within two thirds of
the preparation step, which also parts the constrained edge from the clock in the reference run,
so a step too short for the cell stops the build.

.. list-table::
   :header-rows: 1

   * - Arc
     - Measured edge
     - Sweeps
   * - ``rising_edge``, ``CLK`` to ``Q`` and ``Q_N``
     - ``CLK`` rising with ``D`` already at its new value in the written state
     - two per output, one for each value of ``D``
   * - ``clear``, ``RESET_B`` to ``Q`` (``positive_unate``)
     - ``RESET_B`` falling with 1 stored
     - four, one per state of ``CLK`` and ``D``
   * - ``preset``, ``RESET_B`` to ``Q_N`` (``negative_unate``)
     - as for ``clear``
     - four

Each sweep loads its output with the table load and the other output with the smallest grid load.
The arcs carry no ``when``, so each table takes the slowest sweep at every point. Internal energy is
taken as for combinational cells, from the supply charge over the measured window.

Constraints
-----------

Setup and hold of ``D`` (a ``rise_constraint`` for ``D`` rising, a ``fall_constraint`` for ``D``
falling) and recovery and removal of ``RESET_B`` are found on a 3 by 3 grid of the constrained
pin's slew by the clock's slew (0.0186, 0.3294 and 2.5074 ns), with the smallest grid load on the
outputs. The offset of a probe is the time from the constrained pin's 50% crossing to the clock's.

- The criterion is that ``Q`` reaches its new value, crossing 50% and ending within 5% of its rail,
  with no more than 10% more clock-to-``Q`` delay than with a long setup. The reference delay is
  measured at the same slews with the constrained edge ending one preparation step before the
  clock edge starts (after it ends, for a hold).
- Setup and recovery pass with the constrained edge early. Hold passes with it late, so its
  bracket has the pass end at the negative offset, and the table holds the offset negated.
- Removal passes when the clock edge leaves the cleared ``Q`` in place: it never crosses 50% and
  ends within 5% of 0 V. Such a probe reports a delay of zero, because ``Q`` already holds its
  value, and one that lets the clock through reports none. The reference is the recovery's.
- Each point is found with ``search.search`` from the neighbouring point's result, the left one in
  a row and the one above at the start of a row. The bracket reaches 10 ps plus 0.2 times the
  change in both slews either side of it, is widened up to 4 times, and falls back to the default
  bracket of one preparation step past both ramps either way. Bisection stops at 1 ps or after 8
  steps.

Leakage and pin capacitance
---------------------------

Leakage is taken in each of the 12 states (clock, data and clear levels, and the stored value
while the clear is high) from an operating point whose guesses (``.nodeset``) are the levels the
written state left, with the inputs held at their levels. The operating point places a node
between two off devices where leakage takes it, however long that would take in a transient run.
As for combinational cells, the power of every source counts, the inputs included. Each output
must be at its stored level.

The capacitance of an input is the charge its source delivers on a rising and on a falling edge
over the swing, from the written state, at the capacitance point of combinational cells
(0.0966 ns, outputs at 0.0234 pF). It is the mean over the states in which the edge leaves the
stored value alone.

Reference against the kit
-------------------------

We characterise the kit's ``sg13g2_inv_2`` and ``sg13g2_dfrbp_1`` with our engine and compare the
tables with the kit's Liberty files, ``sg13g2_stdcell_typ_1p20V_25C.lib`` at tt (``mos_tt``, 1.2 V,
25 C) and ``sg13g2_stdcell_slow_1p08V_125C.lib`` at ss (``mos_ss``, 1.08 V, 125 C). Both cells are
extracted with ``signoff extract`` into ``build/reference/``, and each cell is swept on the kit's
own slew and load grid, read from its delay tables. The kit's tables are a reference only, and
nothing in the engine is set from them. The figures below come from one run on this machine (8
cores, 2 workers), made from the project's root after ``make all``::

    python -m emberkeep.characterise.reference

It wrote ``build/reference/report.txt``, and the characterisation took 2652 runs in 4527 s. That run
used the engine before the cost cut (see Cost). The cut moved no delay or slew of
``sg13g2_dfrbp_1`` at tt by more than 0.56% and no constraint by more than 2.9 ps, so the
comparison below was not made again.
Errors are ours over the kit's, less one. The median is of the signed errors over every point, and
the worst is the one of largest size, given with its point (slew in ns, load in pF).

==============  ======================  ===================  =========  =======================  =========  ======================
Cell            Arc                     Table                Median tt  Worst tt                 Median ss  Worst ss
==============  ======================  ===================  =========  =======================  =========  ======================
sg13g2_dfrbp_1  CLK to Q rising_edge    ``cell_fall``        -2.3%      -8.5% (0.0966, 0.001)    -1.9%      -7.5% (0.0966, 0.001)
sg13g2_dfrbp_1  CLK to Q rising_edge    ``cell_rise``        -4.8%      -16.3% (0.0186, 0.001)   -4.8%      -15.3% (0.0966, 0.001)
sg13g2_dfrbp_1  CLK to Q rising_edge    ``fall_transition``  -0.9%      -2.1% (2.5074, 0.001)    -0.4%      +0.7% (0.0966, 0.001)
sg13g2_dfrbp_1  CLK to Q rising_edge    ``rise_transition``  -0.5%      -4.7% (0.6408, 0.001)    -0.3%      -3.4% (0.6408, 0.001)
sg13g2_dfrbp_1  RESET_B to Q clear      ``cell_fall``        -0.4%      -4.3% (0.174, 0.001)     -0.1%      +4.2% (2.5074, 0.0234)
sg13g2_dfrbp_1  RESET_B to Q clear      ``fall_transition``  -0.9%      -2.4% (0.6408, 0.001)    -0.5%      -1.3% (1.263, 0.001)
sg13g2_dfrbp_1  CLK to Q_N rising_edge  ``cell_fall``        -6.3%      -16.6% (0.0186, 0.001)   -6.3%      -15.8% (0.0966, 0.001)
sg13g2_dfrbp_1  CLK to Q_N rising_edge  ``cell_rise``        -2.4%      -7.1% (0.0966, 0.001)    -2.3%      -6.4% (0.0966, 0.001)
sg13g2_dfrbp_1  CLK to Q_N rising_edge  ``fall_transition``  -1.6%      -8.6% (0.3294, 0.001)    -1.0%      -6.9% (0.3294, 0.001)
sg13g2_dfrbp_1  CLK to Q_N rising_edge  ``rise_transition``  -0.9%      -4.1% (1.263, 0.001)     -0.5%      -2.3% (2.5074, 0.001)
sg13g2_dfrbp_1  RESET_B to Q_N preset   ``cell_rise``        -0.5%      -3.2% (0.174, 0.0234)    -0.4%      +5.1% (2.5074, 0.001)
sg13g2_dfrbp_1  RESET_B to Q_N preset   ``rise_transition``  -0.8%      -3.2% (0.6408, 0.001)    -0.5%      -2.2% (1.263, 0.001)
sg13g2_inv_2    A to Y combinational    ``cell_fall``        -4.8%      -12.9% (0.0966, 0.0468)  -5.0%      -12.8% (0.0186, 0.001)
sg13g2_inv_2    A to Y combinational    ``cell_rise``        -3.9%      -9.7% (0.0966, 0.0468)   -3.4%      -9.9% (0.174, 0.0468)
sg13g2_inv_2    A to Y combinational    ``fall_transition``  -4.6%      -18.6% (1.263, 0.36)     -3.1%      -19.5% (1.263, 0.216)
sg13g2_inv_2    A to Y combinational    ``rise_transition``  -3.3%      -13.5% (2.5074, 0.6)     -1.5%      -14.2% (2.5074, 0.36)
==============  ======================  ===================  =========  =======================  =========  ======================

Every delay and slew table agrees within 6.3% at the median, and our engine is the faster at 29 of
the 32 worst points. Five tables are off by more than 10% somewhere, at both corners:

- ``CLK`` to ``Q`` ``cell_rise`` by -16.3% at tt and -15.3% at ss, and ``CLK`` to ``Q_N``
  ``cell_fall`` by -16.6% and -15.8%. Both are at the smallest load and fast clock slews, where
  the clock-to-output path inside the cell is nearly the whole delay.
- The inverter's ``cell_fall`` by -12.9% and -12.8%, its ``fall_transition`` by -18.6% and -19.5%
  and its ``rise_transition`` by -13.5% and -14.2%. The transitions are worst at slow input slews
  and large loads.

We have not found the cause. The kit's tables come from its own netlists and input waveforms,
which the kit does not ship, so a difference in parasitics or in the driver would show in just
this way.

Constraints are compared where the kit's 4 by 4 grid and our 3 by 3 grid share a point (0.0186
and 2.5074 ns), as differences in ps, because constraint values pass through zero. Points are
given as (constrained pin's slew, clock slew) in ns.

==============  ==============================  ===================  =========  ==========================  =========  ==========================
Cell            Arc                             Table                Median tt  Worst tt                    Median ss  Worst ss
==============  ==============================  ===================  =========  ==========================  =========  ==========================
sg13g2_dfrbp_1  D to CLK hold_rising            ``fall_constraint``  -0.8 ps    +69.1 ps (2.5074, 0.0186)   -8.6 ps    -106.7 ps (2.5074, 2.5074)
sg13g2_dfrbp_1  D to CLK hold_rising            ``rise_constraint``  +31.8 ps   +68.1 ps (2.5074, 0.0186)   +64.4 ps   +131.0 ps (2.5074, 0.0186)
sg13g2_dfrbp_1  D to CLK setup_rising           ``fall_constraint``  +55.7 ps   +106.8 ps (2.5074, 0.0186)  +93.1 ps   +162.2 ps (2.5074, 0.0186)
sg13g2_dfrbp_1  D to CLK setup_rising           ``rise_constraint``  +86.4 ps   +142.9 ps (2.5074, 0.0186)  +120.7 ps  +194.9 ps (2.5074, 0.0186)
sg13g2_dfrbp_1  RESET_B to CLK recovery_rising  ``rise_constraint``  +71.7 ps   +113.0 ps (2.5074, 0.0186)  +107.2 ps  +165.6 ps (2.5074, 0.0186)
sg13g2_dfrbp_1  RESET_B to CLK removal_rising   ``rise_constraint``  -30.8 ps   -66.8 ps (2.5074, 2.5074)   -52.2 ps   -100.6 ps (2.5074, 2.5074)
==============  ==============================  ===================  =========  ==========================  =========  ==========================

Our constraints do not agree with the kit's. Setup and recovery are longer than the kit's by 56 to
121 ps at the median and by up to 195 ps (setup of a rising ``D`` at ss, slow ``D`` and fast
clock). The hold of a rising ``D`` is longer by 32 and 64 ps at the median and up to 131 ps. The
hold of a falling ``D`` agrees within 9 ps at the median but is off by 69 ps at tt and 107 ps at ss
at single points, and removal is shorter by 31 and 52 ps at the median and up to 101 ps. The kit
does not say which criterion it used, and a looser one than our 10% would give shorter setups.
``tests/test_sequential.py`` holds our setup of a rising ``D`` at the fastest point of the tt grid
within a factor of 2 of the kit's. The kit's ``min_pulse_width`` tables of ``CLK`` and
``RESET_B`` have no counterpart in our engine yet and are not compared.

Cost
----

A flip-flop run used to carry its preparation, 0.65 ns before the measured edge or 1.85 ns and more
where an output was written, and took a step below 1 ps from its start to its end wherever the
input or the output was fast. Both went in the cost cut: the state is written once per sweep, and
the fine step is kept to the windows. We timed the cost sample of
``emberkeep.characterise.reference`` (every sweep of ``ek_inv_2``, and of ``sg13g2_dfrbp_1``
both clock edges of ``Q``, the clear of ``Q`` with ``CLK`` and ``D`` high, the setup of a rising
``D``, every leakage state and the capacitance of ``CLK``) on one worker at tt with three engines:
the one before the cut (commit 1c973e7), the written state with the old step rule, and the engine
as it stands. Each ran ``python doc/review/engine_cut.py cost build/engine_cut/cost_NAME.json``
from the root of its own checkout, the three at the same time on this machine (8 cores) with no
other ngspice runs. A bisection step includes the reference run of each point, and the time of a
write is charged to the runs of its sweep.

=====================  ==================  ===========  =============  =======
Kind                   Cell                Before (s)   Fine step (s)  Now (s)
=====================  ==================  ===========  =============  =======
table point            ``ek_inv_2``        0.109        0.110          0.100
table point            ``sg13g2_dfrbp_1``  3.007        1.921          0.688
bisection step         ``sg13g2_dfrbp_1``  3.154        2.468          1.359
leakage state          ``sg13g2_dfrbp_1``  2.304        0.856          0.962
capacitance            ``sg13g2_dfrbp_1``  0.860        1.259          1.306
=====================  ==================  ===========  =============  =======

"Fine step" is the written state with the step rule of the engine before, run by
``engine_cut.py cost --fine-throughout``. Each column is the mean time of a run over the sample's
runs of that kind (147 flip-flop table points and 103 bisection steps before, 155 and 110 now, the
extra ones being runs again of an edge outside its window). The write costs the flip-flop's table
point 36% of its old time and the windows another 41%. A bisection step loses 22% to the write and
35% to the windows. Most constraint points at the fastest slews are short enough that their probes
keep the fine step throughout, so a bisection step now costs twice a table point. Leakage is an
operating point after a write, and each capacitance run carries a write of its own, which is why
it costs more than before.

The cut was checked against the engine before it on ``sg13g2_dfrbp_1`` at tt: every job of a full
characterisation (12 delay tables of 7 by 7 points, six 3 by 3 constraint tables, 12 leakage states
and three pins), each check searched on its one-point grid at 0.0186 ns, and the setup of a rising
``D`` at 0.3294 ns on ``D`` and 0.0186 ns on ``CLK``. Each engine ran
``python doc/review/engine_cut.py tables build/engine_cut/NAME.json`` from the root of its own
checkout on four workers, and ``engine_cut.py compare`` set the two side by side.

- Every delay and slew of the 12 tables is within 0.56% of the engine before, the largest change
  being the slew of ``RESET_B`` falling to ``Q`` at 2.5074 ns and 0.001 pF (17.90 to 17.80 ps).
  The bar was 1% on one row and one column.
- Setup, recovery and removal came out the same at all nine points, and the holds within 2.9 ps,
  about the last step of the bisection at those points. Each one-point check and the
  unequal setup came out the same to 0.01 ps. The bar was 2 ps at the one-point grids.
- Pin capacitance moved by at most 0.03%. Leakage moved by -0% to +15% a state, because it now
  counts the inputs' sources and takes the operating point (E4 and C5 in doc/design_review.rst).

Per corner, the old reference run needed 588 table points, 609 bisection steps, 12 leakage states
and 14 capacitance runs for ``sg13g2_dfrbp_1``, and 98 table points and two leakage states for
``sg13g2_inv_2``. A constraint point took 11.3 runs on average at tt and 11.4 at ss. The engine as
it stands needed 609 table points and 651 bisection steps for ``sg13g2_dfrbp_1`` at tt
(``engine_cut.py tables``), 12.1 runs a constraint point. From the mean run times and these counts
we project the first release on two cores at two corners, as ``reference.projection`` does.

=================================================  ===========  ==============  =====  ======  ======
Runs per corner                                    Table point  Bisection step  Other  Before  Now
=================================================  ===========  ==============  =====  ======  ======
plan, table points at ``sg13g2_dfrbp_1``'s mean            700            1000     52  89 min  32 min
plan, table points at ``ek_inv_2``'s mean                  700            1000     52  55 min  25 min
ours, flip-flop without ``Q_N`` and ``ek_inv_2``     392 / 402       609 / 651     28  48 min  19 min
=================================================  ===========  ==============  =====  ======  ======

"Other" counts leakage states and capacitance runs, taken as twice the flip-flop's for the two
storage cells. The last row takes the table points and bisection steps of the old run before and of
this engine now, and leaves out the latch and the domino cells. The cost cut brings the projection from 48 to 89 minutes down to 19 to 32 minutes. Only the basis whose
table points take the inverter's mean is within the plan's 25 minutes (24.8 minutes), and 1,000
bisection steps at 1.36 s alone take 22.7 minutes, so the budget is not yet met on every basis and
finding R7 stays open with these figures. The latch's characterisation will show where between
the bases the first release falls.

Open items
----------

- Minimum pulse widths of ``CLK`` and ``RESET_B`` are not characterised.
- Internal power, leakage and pin capacitance are computed but not compared with the kit.
- The ff corner was not run, and the latch has no characteriser yet.
- ``characterise/library.py`` does not yet take the flip-flop's cells.
