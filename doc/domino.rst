Domino characterisation
=======================

The domino OR gates ``ek_dor4_foot_1`` and ``ek_dor4_fdst_1`` compute ``X = CLK & (A | B | C | D)``.
``DYN`` is precharged high while ``CLK`` is low and can only fall while ``CLK`` is high, so ``X``
rises through an input or the clock and falls only through the precharge.
``characterise/domino.py`` characterises such a gate on the engine of the combinational cells
(sessions, table sweeps, the worker pool and the energy rule of doc/characterisation.rst). ``make lib``
sends every cell whose family in ``cells.toml`` is ``domino_footed`` or ``domino_fdstdl`` there. The
clock is found from the function as the one input that gates the OR of all the others, and any other
function stops the build.

Arcs
----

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
table's value at the middle of the grid. A path with only a rise table has one delay.

Precharge side states (R9)
--------------------------

Holding every data input high is taken to be the slowest precharge. The command below checks it once,
at 0.0966 ns and 0.0234 pF, against ``A`` alone held high and against every data input falling with
``CLK`` at the same slew. It prints the three delays and fails if the held state is not the slowest.
These figures are for the hand-written netlist ``tests/cases/characterise/dor4_foot.spice``::

    python -m emberkeep.characterise.domino --r9 ek_dor4_foot_1 \
        --netlist tests/cases/characterise/dor4_foot.spice --corner tt    (and --corner ss)

======  =================  ========  =====================
Corner  Every input held   A alone   Inputs fall with CLK
======  =================  ========  =====================
tt      262.0 ps           250.8 ps  236.5 ps
ss      402.5 ps           386.9 ps  364.9 ps
======  =================  ========  =====================

Without the option ``--netlist`` the command reads ``build/extracted/CELL.spice``, and it is run
again on each drawn cell. The held state is 4.5% slower than one input at tt and 4.0% at ss at this
point, and up to 10.3% elsewhere on the tt grid in a sweep of both states over the whole grid made
for the trial below. signoff's tolerance is 5% or 2 ps, so its arcs check
alone would not notice a precharge table built with one input high, and this check stands in for it.
The domino study's tpLL lets the inputs fall with ``CLK`` and is never compared with the Liberty arc.

Leakage and pin capacitance
---------------------------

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

signoff trial
-------------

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
----

The plan of one domino cell at one corner is 441 table points (nine sweeps of 49), 32 leakage states
and 13 capacitance runs. On the hand-written netlist, run through ``library.characterise`` on three
workers with a stand-in LEF for the area, the figures printed were::

    characterise: ek_dor4_foot_1 at tt: 486 runs (441 table point, 32 leakage state, 13 capacitance) in 173.1 s of worker time
    characterise: ek_dor4_foot_1 at ss: 486 runs (441 table point, 32 leakage state, 13 capacitance) in 186.0 s of worker time

Both domino cells at both corners thus need about 12 minutes of worker time, 6 minutes on two cores,
out of the 25 that the plan allows for the whole library.

Tests
-----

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
----------

- The non-sequential setup constraint from a falling input to rising ``CLK`` (S3) and the Verilog
  that holds ``X`` until ``CLK`` falls come with a later change.
- The capacitance point stays at grid index (1, 1), which a later change repairs for every family.
- Both cells are characterised on their extracted netlists once they are drawn, and the R9 check is
  run again on each.
