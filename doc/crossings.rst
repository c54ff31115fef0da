Corner crossings
================

The sign-off configuration judges the regulator at three corners, each of
which moves the transistors, the passives and the supply together. The
specification's ranges also allow corners where they move apart. Those
crossings are run from their own configuration, ``crossings/crossings.toml``,
which is kept outside ``signoff/`` so that CI does not run it. It holds the
block testbenches of the bias reference, the feedback divider and the control
logic, each with a few rows of its own, and three of the regulator's
benches, ``window``, ``startup`` and ``burst``, with the same decks,
measurements and simulator options as the sign-off.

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
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow transistors hot, which the sign-off corners pair only with
       cold, where every leakage is largest against the slowest devices

The block rows run at all seven corners, except the two that hold a block to
its share of the quiescent budget, which is stated at tt. The ``vref_ok``
threshold has two more rows. One takes each of the five transistor and
passive corners to the four ends of the supply and temperature ranges (the
``at`` key sets ``vdd`` and the temperature). The other runs 30 mismatch
samples at tt, at both ends of the supply range, because the threshold is a
fixed fraction of ``vdd``. The regulator's window rows run at the four
crossings only, because the sign-off already holds the window to the same
20 mV at its own corners, with mismatch. Each crossing has its own window row,
so that a crossing whose sweep finds no edge does not hide the figures of the
others. The start-up row runs at slow_hot, where it gives no value if
``release`` never rises. The burst row runs the readout-burst profile at
codes 0, 8 and 15 at the three sign-off corners, because the sign-off runs
it at code 8 alone and the hand-over from a sink hold is slowest at code 0.

Running the crossings
---------------------

Run every bench at every corner, then renew the tables below from the run
(about 26 minutes on two cores)::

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

The table above comes from ``make crossings`` on the sources as committed,
which ended SIGNOFF FAIL in 26 minutes with 16 of 22 rows met. The rows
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
     - Bias unit 414 nA (PMOS) and 392 nA (NMOS) at slow_fast_passives, 128
       and 143 nA at fast_slow_passives, against a limit of 250 nA within
       25 percent.
     - The reference sets its current as a VGS across rhigh. At the sign-off
       corners the MOS and rhigh corners move the current in opposite
       directions, and at the crossings they add. Every tail, leg and bleed
       that is fed from the bias follows.
   * - regulator
     - fast_slow_passives (both codes)
     - No window figure: the first point of the edge sweep does not
       converge.
     - Not found. It fails in the same way with the sign-off's options and
       with the earlier options of this configuration.
   * - regulator
     - fast_hot_low_supply (code 0)
     - No window figure: the sink half of the edge sweep stops between
       16 and 17 mV, where the sink's activity flag disarms the source side.
     - Newton does not reach the next point across that switch. With
       0.01 mV steps the sweep passes it (trial run), and the sign-off's
       window runs stop in the same way (``signoff/pending``).

At slow_hot and slow_fast_passives the window lies within 3.4 mV of its
targets at both codes, and at fast_hot_low_supply within 2.2 mV at code 15
(its run log; the table shows no value for a row with a run missing).
The divider and the control logic meet every row at all seven corners.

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

Burst at the ends of the code range
-----------------------------------

The readout-burst profile at codes 0, 8 and 15 (``burst_codes``), from
``signoff sim crossings/crossings.toml burst --corner C --at code=K`` for
each corner and code on the sources as committed, schematic with the drawn
wiring; code 8 at the three sign-off corners is the sign-off's run. The
figure is the rail's excursion below the measured Vdown or above the
measured Vup.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
   * - tt
     - 99.1 mV
     - 89.6 mV
     - 81.1 mV
   * - slow_cold
     - 104.2 mV
     - 91.6 mV
     - 81.1 mV
   * - fast_hot
     - 96.5 mV
     - 90.5 mV
     - 84.5 mV
   * - slow_hot
     - 112.2 mV
     - 100.2 mV
     - 91.4 mV

The worst case at each code is a hand-over: the load returns at 35.1 us
while the sink holds the lagging buck's surplus, or drops at 20.0 us while
the source holds its deficit (design failures list, review finding E2).
Code 0 misses the specification's 100 mV at slow_cold and slow_hot, and
code 8 at slow_hot. The conduction inside the window reads 332 ns at tt,
code 15, and 353 and 394 ns at slow_hot, codes 8 and 15, against the 300 ns
of the sign-off's row, which the sign-off runs at code 8 at its three
corners only (the same runs).

Burst on the extracted core
---------------------------

``crossings/drawn.toml`` runs the core as Magic extracts it from the drawn
layout, with every device and its wiring capacitance, and the divider and
control logic as schematics. On that netlist the DC stepping of the edge
sweeps stopped, while a single operating point converges, so its bench
``benches/burst_drawn.sp`` takes each edge as the rail at which its device
reaches 10 uA on a 0.5 mV/us ramp of the forced rail. It then starts from
the down ramp's own operating point, 15 mV inside the window with no load,
adds the standing draw of 10 uA, moves the forced rail to the source edge by
0.8 us and releases it at 1 us, and runs the profile. The sign-off's bench
starts on the source edge itself, but on this netlist that operating point
failed. The extracted core carries its own wiring, so the bench leaves the
schematic's wiring capacitors out. A run takes about 4 hours at slow_cold,
and at tt, code 0, it ran past the bench's 240 minutes::

    make drawn

The target runs the configuration's rows, the burst below the measured Vdown
and above the measured Vup at codes 0, 8 and 15 at tt, slow_cold, fast_hot
and slow_hot, and its DRC, LVS and extraction. Its runs use the sign-off's
simulator options, its node shunt included (design failures list). On the
committed layout, slow_cold, code 0 (``signoff sim crossings/drawn.toml
burst_drawn --corner slow_cold --at code=0``): Vdown 0.3724 V, Vup 0.4302 V,
115.3 mV below Vdown and 108.1 mV above Vup, against 100 mV. The burst
misses at tt, code 0, as well, and at code 8 at tt, slow_cold and slow_hot,
in runs that start the same profile 150 us after enable on the same
extracted netlist, without the node shunt. Those misses have no figure from
this configuration, and neither have its other rows. An earlier run, on the
layout before the taps were placed between static trunks, read 144.1 mV, but
its bench still carried the schematic's wiring capacitors, so the drawn
wiring counted twice (design failures list).
