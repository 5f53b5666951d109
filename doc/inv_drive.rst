Drive of ek_inv_2 against sg13g2_inv_2
=======================================

ek_inv_2 uses the device sizes of the kit's sg13g2_inv_2: two nMOS fingers of 0.74 um and two pMOS
fingers of 1.12 um, all sg13_lv devices at L = 0.13 um. It should therefore drive as the kit cell
does, and we hold it to that within 10% on the netlists that ``signoff extract`` writes from both
layouts.

Method
------

Each cell is simulated from its extracted subcircuit in its own ngspice deck, at tt (``mos_tt``),
1.2 V and 25 C. The deck instantiates the subcircuit by port name, because the two netlists list their
ports in different orders.

- The fall and rise delays run from the input's 50% crossing to the output's. The input is an ideal
  full-swing ramp of 100 ps (0 to 100%), and Y drives 20 fF to ground.
- The pull-down current is the current Y sinks with A at 1.2 V and Y held at 0.6 V. The pull-up
  current is the current Y sources with A at 0 V and Y held at 0.6 V.
- Every figure is compared as the ratio ours/kit. The check fails when any ratio is off 1 by more
  than 0.10.

The figures below come from this command, run from the project's root after ``emberkeep layout``::

    python -m emberkeep.characterise.drive --extract

Results
-------

============  ==========  ==========  =========  =======
Cell          Fall delay  Rise delay  Pull-down  Pull-up
============  ==========  ==========  =========  =======
ek_inv_2      56.9 ps     62.6 ps     507 uA     387 uA
sg13g2_inv_2  55.9 ps     61.3 ps     507 uA     387 uA
============  ==========  ==========  =========  =======

=====  =========  ========
Edge   Figure     Ours/kit
=====  =========  ========
fall   delay      1.018
fall   pull-down  1.000
rise   delay      1.020
rise   pull-up    1.000
=====  =========  ========

ek_inv_2 meets the target, with the rise delay the worst figure at 2.0% slower than the kit's.

The currents agree because the devices are the same. The delays differ through the wiring. The
extracted netlist of ek_inv_2 holds 0.48 fF between A and Y, against 0.11 fF in the kit cell, and
this capacitance is doubled by the Miller effect. In a one-off run with that capacitance set to the
kit's value in a copy of the netlist, both delays came within 0.1% of the kit's.

Hand check
----------

The currents are checked against a 1 um device of each type in ``tests/cases/spice/device_current.sp``,
scaled by the drawn width (1.48 um nMOS, 2.24 um pMOS). From the test run:

=========  ========  =========  ==========
Figure     Per um    Estimate   Simulated
=========  ========  =========  ==========
pull-down  353 uA    522 uA     507 uA
pull-up    173 uA    388 uA     387 uA
=========  ========  =========  ==========

``tests/test_drive.py`` requires each simulated current within 10% of its own estimate and more than
10% from the other edge's, so a factor of 2 or exchanged edges would fail. Run the tests with::

    python -m pytest tests/test_spice.py tests/test_drive.py
