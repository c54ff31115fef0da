Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the change that fixed it. The figures come from the block testbench named in
the entry, at the corner given.

Bias reference
--------------

Disabled current 108 nA at fast_hot
   Full ``vdd`` sat across the start-up sense device and the follower while
   the block was disabled, and both leaked at 85 C. Enable switches in series
   with each bring it to 18 nA (``benches/blocks/bias.sp``, fast_hot).

``vref_ok`` glitched high at enable with ``vref`` at 0.20 V
   The second stage's pull-up, biased from ``vbp``, came up before the
   comparator did. That stage is now held low by the started flag.

``bias_ok`` rose with the NMOS unit at 36 percent of its final current
   The flag looked only at the resistor voltage, which the start-up pull
   overshoots. A quarter unit on ``vbn`` in series with the flag's pull-down
   holds it off until about 70 percent.

NMOS unit 22 percent above the PMOS unit
   The units sit at a 0.5 V drain, where DIBL adds current against the
   diode at 0.25 V. The ``vbn`` diode was widened to 1.2 um.

``vref_ok`` threshold spread 0.237 to 0.272 V over corners
   The VGS-derived tap dominated the spread. The pair ratio went from 1:12
   to 1:20 and the tap moved to 0.2 of the resistor, giving 0.251 to 0.274 V.

Feedback divider
----------------

Bus step ratio 0.70 at fast_hot
   With 0.73 pF speed-up capacitors the string's own capacitance behind the
   tap and the low cmim corner left too little margin. The capacitors grew
   to about 1 pF (26 um square), giving 0.77 (``benches/blocks/dac.sp``).

Bottom switch leakage 24.5 nA at fast_hot
   A single 10 um switch leaked through the open string. Two stacked 2 um
   devices, with their on-resistance built into the bottom segment, replace
   it. Longer devices leak more on this kit, not less.

Control logic
-------------

``en_core`` driven by no cell
   Yosys joined ``en_core`` straight to the ``en`` port. The generator now
   inserts a buffer on any output that is only a wire and fails if an output
   still lacks a driving cell.

Block testbench passed without checking
   The checks first ran on a plot that did not hold the expected vectors, so
   every check failed to run and ``errors = 0`` was printed. Errors are now
   counted from the outputs judged right, so a check that cannot run counts
   as an error.

Core
----

Source device peaked at 20 mA when the feed-forward fired
   The hold leg's switch sat between ``gp`` and the leg, so the leg's drain
   discharged to ground while idle and kicked ``gp`` down by charge sharing
   on every firing. The switch moved to the leg's source, and the peak fell
   to 7.7 mA (core step testbench, tt, code 8).

Sink mirror at 1:1040 instead of 1:1600
   The narrow stacked diode carries more current than its drawn W/L gives,
   because of narrow-width effects. The sink leg was raised from 19 to 29
   bias units so that MN still holds about 7 mA (DC sweep of the mirror at
   each corner).

Release dropped each time the source feed-forward fired
   The source leg was 100 bias units of NMOS on ``vbn`` with its switch at
   the source. Closing the switch pulled the leg's source down and coupled
   the step through 1.2 pF of gate into ``vbn``, which the bias block's
   started flag saw as a failed bias, so ``vref_ok`` and ``release`` fell and
   MP was clamped off with the rail at 0.40 V (whole regulator, 5 mA step,
   tt, code 8). The leg is now 20 units of PMOS on ``vbp`` feeding the gate
   drive's NMOS diode, with its switch at the drain, so neither its gate nor
   its source moves.

Transients stopped with 'timestep too small' at the ``vref`` pin
   Burst, step-down and step-up runs aborted at feed-forward events with the
   Newton iteration failing at ``vref``. A 1 pF decoupling capacitor on the
   pin and a 200 kohm, 0.6 pF filter in front of the amplifiers and
   detectors did not cure it, and ngspice's ``rshunt`` option alone cured it
   in one run but not in the next. The ``vref_ok`` comparator's wide input
   pair, whose bulk follows its tail, kicked the pin. Its gate now sits
   behind 200 kohm and 0.3 pF, and the sign-off runs ngspice with
   ``maxord=2`` and ``rshunt=1e12`` (1 pA per volt at every node). Both
   trials used the step-down bench at tt, code 0.
