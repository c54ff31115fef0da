Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand. Findings R1 to
R15 come from that review. Findings S1 to S4 come from a second reading of the
plan and the specification, made without simulation. The table keeps each
failing case, its severity, what the design does about it, and the run that
covers it. A result names the bench, corner and code of the run that gave it
and says whether the design is schematic. A finding whose run has not been
made yet is marked open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - R1
     - fast_hot, code 15, 0 to 5 mA: a 15 mA source leg lifts the rail past
       the sink threshold before it releases, and the two feed-forward paths
       fire in turn for tens of microseconds.
     - fatal
     - Flat bias, hold legs of about 7.5 mA, cross clamps and mutual
       disarming: a firing path or an active linear loop clamps the other
       gate and disarms the other path.
     - Rows ``no_overlap`` and ``undershoot`` at fast_hot, code 15. Open:
       at fast_hot the source edge has moved above Vup (R13), so the step
       bench finds no sink edge at code 15 and prints no figure.
   * - R2
     - A PTAT bias spreads the 2 uA tail from 1.2 to 3.6 uA over corners, so
       the source loop cannot reach 2 mA at slow_cold.
     - serious
     - VGS-over-rhigh reference, flat within 11 percent over the three
       corners in its block testbench.
     - Row ``phase_margin`` at slow_cold, 2 mA. Open: not run at slow_cold,
       and at tt only code 0, 0.1 mA gives a figure (84.7 and 90.1 degrees).
       The sink operating points abort with a NaN from the MOS model.
   * - R3
     - slow_cold, code 0, 5 to 0 mA: a 3 uA leg needs about 105 ns to slew
       0.6 pF on ``gn``.
     - serious
     - ``gn`` carries only MN (80 um) and the diode stack, about 0.15 pF, and
       the sink leg is 7 uA, so ``gn`` slews in about 15 ns. No separate kick
       was needed in the first cut.
     - Row ``overshoot`` at slow_cold, code 0. Open: 30.6 mV in a step-down
       run before node damping was set, and the sign-off run aborts there
       with the simulator fault of the design failures list.
   * - R4
     - With the buck equal to the load the loop bench measures the device at
       0.4 uA, and a load cannot bias the sink loop.
     - serious
     - The loop bench holds the buck at zero, sets the device current with a
       DC source at ``out`` in either direction, breaks the loop at the bus,
       and prints no figure when the device current is 5 percent off or a
       feed-forward path fires.
     - The loop bench's own check, tested in the measurement tests.
   * - R5
     - On the extracted core both drains join ``out`` and MP shares ``vdd``
       with the bias, so overlap read from supply current is about 18 uA.
     - serious
     - MP and MN have their own pins ``vddp`` and ``vssp``, and the benches
       read the device currents there.
     - Row ``no_overlap``: 10.3 uA at tt, burst bench, for under 1 ns
       while the gp clamp charges MP's gate through ``vddp``; unmet. The
       clamps now return to ``vdd`` and ``vss``, which removed an 80 uA
       reading of the same kind on gn.
   * - R6
     - A one-stage sink mirror of minimum units puts 0.41 pF on ``gn``, and
       the ``gn`` pole sits too close to the crossover at code 0, fast_hot.
     - fatal
     - Direct NMOS mirror, its diode a stack of three 0.15/0.13 devices, so
       ``gn`` carries only MN's own capacitance.
     - Row ``phase_margin`` at fast_hot, code 0, 0.1 mA. Open: not run at
       fast_hot.
   * - R7
     - With the bias spread, N must be about 2600 at slow_cold, and gm rises
       to 45 uS at fast_hot.
     - fatal
     - Flat bias, N of about 1000 (sink) and 1500 (source).
     - Row ``phase_margin`` at both extremes. Open: not run there.
   * - R8
     - slow_cold, code 15: a 0.18 uA detector sees 0.22 mV/ns of bus slope
       and needs 84 ns, giving 87 mV of undershoot.
     - serious
     - Speed-up capacitors of about 1 pF hold each bus at 0.77 of a fast
       rail step or more (divider testbench, all corners). The fall and rise
       detectors run at 0.5 uA.
     - Row ``undershoot`` at slow_cold, code 15: 33.7 mV (step-up bench,
       schematic). Row ``overshoot`` there aborts with the simulator fault
       of the design failures list, so it is open.
   * - R9
     - fast_hot: a 20 mA sink leg releases inside the window and drives the
       rail through Vdown while MN still conducts.
     - serious
     - As R1, and a path fires only while its bus is past ``vref`` (S1).
     - Rows ``no_overlap`` and ``function`` at fast_hot: 20.8 uA and 120 mV
       (burst bench), both unmet, because MP leaks inside the window there
       (R13).
   * - R10
     - Interdigitated 1 um diode fingers put 1.9 pF on ``gn``.
     - serious
     - As R6.
     - As R6.
   * - R11
     - ``en`` high, rail held at 0.70 V, ``vdd`` ramping from 0: MP conducts
       back into ``vdd``.
     - minor
     - A PMOS from ``out`` to ``gp``, gated by ``vddp``, holds ``gp`` at the
       rail while the supply is below it.
     - Start-up bench, held-rail case, figure ``reverse_ua`` (own row):
       38 uA at tt, unmet. The guard keeps the channel off, and the
       current is MP's drain junction to its well, forward biased while
       ``vdd`` is below the rail. A well switch is not built yet.
   * - R12
     - The step benches started at Vset, so the detector fired near Vdown
       plus 3 mV and the undershoot read 23 mV low.
     - serious
     - The step benches start from the operating point with the rail free,
       which lies on the source edge (or on the sink edge with the buck 20 uA
       above the load), and print how far from the measured edge they start.
     - Rows ``undershoot`` and ``overshoot``: every step run that completes
       starts within 15 uV of its measured edge.
   * - R13
     - 85 C, dead zone: off-device leakage into the PMOS diode, multiplied by
       the mirror, turns MP on.
     - fatal
     - Bias-derived bleeds of about 100 nA on ``gp`` and ``gn``, and cross
       clamps.
     - Rows ``no_overlap``, ``function`` and the window rows at fast_hot.
       Open, and the case holds in a new form: at fast_hot, code 0, with
       the rail at Vset, the source mirror's own 5 um NMOS leaks about
       70 nA into gp from a gate at 52 mV, and MP carries 71 uA. The
       source edge sits 27 mV above Vset (operating point of the step-up
       deck, fast_hot, code 0). A 25 nA bleed on the mirror's input did
       not move it.
   * - R14
     - ``vref`` at 0.20 V, code 15: Vup falls below the rail, MN sinks
       3 mA, and the source path fires against it.
     - serious
     - ``vref_ok`` comparator in the release condition, weak pull-down on
       ``vref``.
     - Start-up bench, low-reference case, figure ``low_vref_sink_ua`` (own
       row): 3.6 nA at tt.
   * - R15
     - fast_hot, 0 to 5 mA: with both detectors on one level a 20 mA leg
       fires the sink inside the window.
     - serious
     - Legs of about 7.5 mA, cross clamps and disarming, and each path needs
       its bus past ``vref`` (S1).
     - Rows ``no_overlap`` and ``function`` at fast_hot: 20.8 uA and 120 mV
       (burst bench), both unmet, because MP leaks inside the window there
       (R13).
   * - S1
     - After a burst the rail rests at Vup, and a 0 to 5 mA step fires the
       source path 20 mV later, at Vset plus 5 mV, inside the dead zone.
     - serious
     - Each path fires only while its fall or rise detector and its own
       window comparator (bus past ``vref``) both agree.
     - Burst bench, figure ``inside_ns`` (own row): 145 ns at tt and 0 ns
       at fast_hot. slow_cold aborts, so the row stays open.
   * - S2
     - The release rule assumed the load still takes 5 mA. A 1 mA step fires
       the full leg, and the rail rebounds 4.5 mA times the release time.
     - serious
     - The step bench also reports the rebound above Vup and runs a 1 mA
       step. The leg is not yet reduced as the deficit falls.
     - Step-up bench, figures ``rebound_mv`` and ``rebound_1ma_mv`` (own
       rows): the rail stays 50 mV or more below Vup after both steps at
       tt and slow_cold, codes 0 and 15. The leg is still open as a design
       item, and fast_hot is not measured (R13).
   * - S3
     - The model agreement row takes model minus transistors, so a model far
       too optimistic passes.
     - serious
     - The model bench must print the absolute difference and its
       measurement must be tested with unequal values in both orders.
     - Pending with the model, which is not built yet.
   * - S4
     - A bias that never starts reaches its leakage level at once, so the
       start-up time passes.
     - serious
     - The start-up measurement prints ``ready_us`` only if the final core
       current is within 25 percent of its design value and ``release`` has
       gone high, and fails the run otherwise.
     - Measurement tests, and the start-up bench: ``ready_us`` 6.5 us at
       tt.
