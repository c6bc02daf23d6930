Rule checks on GDS
==================

Two of the kit's rules are measured by a script of the project's own,
scripts/rule_checks.py, besides the kit's DRC: the distance from N+ diffusion
to a substrate tie (LU.b) and the space beside wide metal lines. The script
runs with the klayout module of ``$PYTHON_EXE``. It reads one GDS, takes its
top cell, flattens and merges every layer that it needs, and prints one line
for each violation with the rule, the layer and the place in um, followed by a
summary line with the count::

    $PYTHON_EXE scripts/rule_checks.py build/gds/CELL.gds [--top CELL]

    RULE LAYER at (X1, Y1) to (X2, Y2) um: what is out of the rule
    CELL in build/gds/CELL.gds: N violations

The top cell is the only top cell of the file, or else the top cell named
like the file, or the cell given with ``--top``.

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - the file was read and no violation was found
   * - 1
     - the file was read and at least one violation was found
   * - 2
     - no rule was checked, because the file is missing or cannot be read, has
       no top cell, has several top cells and none named like the file, or its
       top cell is empty

``make rules`` runs the script on ``build/gds/CELL.gds`` for every leaf listed
in the Makefile's ``DRAWN`` variable and fails when any of them fails. While
``DRAWN`` is empty it prints that no leaf is drawn yet and succeeds. ``make
check`` runs it after the tests.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Limit
     - Applies to
   * - LU.b
     - Activ (N+ outside NWell)
     - 20 um to a substrate tie at most
     - every part of the N+ area
   * - M1.e
     - Metal1
     - 0.22 um space
     - beside a line wider than 0.3 um over any run
   * - M1.f
     - Metal1
     - 0.6 um space
     - beside a line wider than 10 um over a run above 10 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24 um space
     - beside a line wider than 0.39 um over a run above 1 um
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 0.6 um space
     - beside a line wider than 10 um over a run above 10 um
   * - TM2.bR
     - TopMetal2
     - 5 um space
     - beside a line wider than 5 um over a run above 50 um

Metal1 takes its 0.22 um beside a wide line over any parallel run, which is
stricter than the kit's M1.e (a run above 1 um), and the 0.6 um space at
10 um as Metal2 to Metal5 do. The rule names are the kit's.

A wide line is what is left when the layer is shrunk by half the width limit
and grown back by the same amount, so a line exactly at the limit is not wide.
Space is measured from a wide line to every other shape of the same layer,
other parts of its own polygon included. The run is the length over which the
two facing edges overlap when one is projected onto the other, and it must be
above the limit, not equal to it. Each pair of facing edges is reported once,
also where both lines are wide.

Layers and derivation
---------------------

.. list-table:: Layers read, from the kit's KLayout layer properties
   :header-rows: 1

   * - Layer
     - GDS layer and datatype
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - nSD.block
     - 7/21
   * - Metal1
     - 8/0
   * - Metal2
     - 10/0
   * - pSD
     - 14/0
   * - Metal3
     - 30/0
   * - NWell
     - 31/0
   * - PWell.block
     - 46/21
   * - Metal4
     - 50/0
   * - DigiSub
     - 60/0
   * - Metal5
     - 67/0
   * - TopMetal2
     - 134/0

N+ diffusion and substrate ties are derived as in the common derivations of
the kit's KLayout DRC deck, under its names:

- pwell is the extent of the top cell without PWell.block, NWell and the 1 nm
  rim of DigiSub.
- nactiv is Activ not covered by pSD or nSD.block, and pactiv is Activ covered
  by pSD.
- N+ (nact_fet) is nactiv inside pwell, and ptap is pactiv inside pwell.
- A substrate tie is a ptap polygon that a Cont overlaps. A ptap without a
  contact is no tie.

Every tie is grown by a 128-sided polygon inscribed in a 20 um circle, with
vertices on the axes and on the diagonals, and the part of each N+ area outside
the grown ties is reported with its bounding box. Between its vertices the
polygon lies up to 6 nm inside the circle, so the check errs towards a
violation by 6 nm at most. Note that the kit's own LU.b grows the ties in 0.5 um steps and
flags an N+ region only when no part of it is within reach, while this check
reports every part that is out of reach.

Shielding of wide lines
-----------------------

The first cut of the spacing check compared the metal layer with its wide
lines in KLayout's separation check with the default shielding. Two lines
0.4 um wide and 0.2 um apart gave no report, because the edges of each wide
line lie on the edges of the metal layer and shield it from the other line.
Shielding is now off. It can only add reports across a shape that lies between
a wide line and another shape within the space, and that shape is then too
close itself.

Tests
-----

tests/test_rule_checks.py draws its layouts with the klayout module into a
temporary folder, through tests/cases/draw_layouts.py, and runs the script on
them. Both run under ``$PYTHON_EXE`` (``/opt/eda/bin/python`` when it is not
set), and the tests fail when neither exists or ``PDK_ROOT`` is not set. Layer
numbers for drawing are taken from the kit's layer properties, and a test
compares the script's table with them.

.. list-table::
   :header-rows: 1

   * - Layout
     - Content
     - Expected
   * - ties within reach
     - N+ bar ending 19.9 um from a tie, N+ square whose far corner is 19.9 um
       from the tie's corner on the diagonal, N+ inside NWell with no tie
     - no violation
   * - ties out of reach
     - the same bar and square at 20.1 um, N+ beside a pSD Activ without Cont,
       N+ beside a tie inside NWell
     - four LU.b violations at the uncovered parts, the square's only at its far
       corner
   * - spacing within limits
     - for each rule: a line exactly at the width limit, a space exactly at the
       limit, a run exactly at the limit, two wide lines exactly at the limit
     - no violation
   * - spacing beyond limits
     - the same with width and run 0.01 um above and space 0.01 um below the
       limit
     - one violation for each case, at its gap
   * - inputs
     - a missing file, a text file, a GDS cut after 100 bytes, a GDS without
       cells, an empty top cell, two top cells
     - status 2 and a message, or the top cell named like the file or given

``make rules`` is tested with no leaf, with a drawn leaf, with a missing leaf
and with a garbled one. The tests were run with ``build/venv/bin/python -m
pytest -q tests/test_rule_checks.py`` (17 passed in about 5 s) and within
``make test``. Each of these changes to the script made at least one test
fail: a square reach in place of the circle, a run taken at its limit,
shielding on, ties counted without contacts, N+ counted inside NWell, a doubled or halved
Metal1 width or space, the full width in place of half the width, a halved
TopMetal2 run, a reach of 20.2 um, a wrong Metal4 layer, duplicate reports, a
pass for an empty top cell, and status 0 with violations.
