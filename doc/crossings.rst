Corner crossings
================

The sign-off configuration judges the regulator at three corners, each of
which moves the transistors, the passives and the supply together. The
specification's ranges also allow corners where they move apart. Those
crossings are run from their own configuration, ``crossings/crossings.toml``,
which is kept outside ``signoff/`` so that CI does not run it. It holds the
block testbenches of the bias reference, the feedback divider and the control
logic, each with a few rows of its own, and the regulator's shortest bench,
``window`` (about 10 s a run, against about 20 s for ``iq``), with the same
deck and measurement as the sign-off.

Corners
-------

The first three corners are the sign-off's. The crossings take the
temperature and supply that are worst for the mechanism each one stresses.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
     - Why
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
     - sign-off
   * - slow_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
     - sign-off
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - sign-off
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply, where the mirrors' leakage is largest
       against the least headroom
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -20 C
     - bcs, bcs, wcs
     - slow transistors with a low rhigh sheet and a small cmim, at the
       least headroom
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs, wcs, bcs
     - fast transistors with a high rhigh sheet, so the bleeds are smallest
       against the largest leakage

The block rows run at all six corners, except the two that hold a block to
its share of the quiescent budget, which is stated at tt. The regulator's
rows run at the three crossings only, because the sign-off already holds the
window to the same 20 mV at its own corners, with mismatch. Each crossing has
its own window row, so that a crossing whose sweep finds no edge does not hide
the figures of the others.

Running the crossings
---------------------

Run every bench at every corner, then renew the tables below from the run
(about 2.5 minutes on two cores)::

    make crossings

The target runs ``signoff run crossings/crossings.toml -j 2`` and then
``tools/crossings_table.py``, which writes ``doc/crossings_table.rst`` from
the run's ``spec/values.csv``, ``spec/table.md`` and ``report.json``. The
target fails when the run does, after the tables have been written.

Run the three block testbenches at one corner while you work::

    make blocks CORNER=slow_fast_passives

Note that ``--corner`` replaces each row's own corners, so the two budget
rows are then judged at the corner you name as well.

Results
-------

All figures come from the schematic netlists, with estimated wire loads, as
committed. The Status column is the sign-off's verdict on the whole row over
its corners.

.. include:: crossings_table.rst

Open items
----------

The table above comes from ``make crossings`` on the sources with the
proportional feed-forward, which ended SIGNOFF FAIL in 11 minutes with 11 of
17 rows met. Nothing in the circuits was changed for the crossings. The rows
below miss at a crossing and are open. Each stays in the configuration as a
row.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Result
     - Cause
   * - bias
     - slow_fast_passives, fast_slow_passives
     - Bias unit 413 nA (PMOS) and 392 nA (NMOS) at slow_fast_passives, 128
       and 143 nA at fast_slow_passives, against a limit of 250 nA within
       25 percent.
     - The reference sets its current as a VGS across rhigh. At the sign-off
       corners the MOS and rhigh corners move the current in opposite
       directions, and at the crossings they add. Every tail, leg and bleed
       that is fed from the bias follows.
   * - regulator
     - slow_fast_passives (both codes), fast_slow_passives (code 15)
     - No window figure: the static-bus transient after the edge sweep
       stops with 'timestep too small' in its operating point.
     - The same operating-point failure as in 10 of the 180 window runs of
       the sign-off, whose cause is not yet found (design failures list).

At fast_hot_low_supply the window now lies within 0.8 mV of its targets at
both codes, because the gate drives no longer leak at 85 C. Earlier, with the
first cut's drives, Vdown there sat 46.6 and 56.8 mV above target. The divider
and the control logic meet every row at all six corners.

Doubled wiring
--------------

The sequence of the feed-forward paths must not depend on the drawn
wiring. ``make wiring_crossing`` runs the readout-burst profile at tt, code
8, with every wiring capacitance of the drawn core doubled (the parameter
``wiring`` at 2 scales every capacitor of ``spice/core_wiring.sp``). It
takes about 9 minutes and is not part of CI.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Excursion outside the window
     - Overlap of the two devices
     - Conduction inside the window
   * - as drawn (11.2 pF)
     - 89.3 mV
     - 3.38 uA
     - 165 ns
   * - doubled (22.3 pF)
     - 120.6 mV
     - 1.44 uA
     - 241 ns

Both rows come from runs of the schematic netlists at commit b5cab43 (the
first from ``signoff sim signoff/ldo.toml burst --corner tt``, the second
from ``make wiring_crossing``). With the wiring doubled the sequence still
completes every hand-over (overlap and conduction inside the window stay
within their rows), but the excursion is 120.6 mV against the
specification's 100 mV, most likely because the comparators' outputs and the
gate drives slow down with their loads (not separated by a run). This case
is recorded, not a locked row, and stays listed as unmet.
