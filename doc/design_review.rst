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
     - Whole sign-off run on KLU options, schematic: undershoot 38.7 and
       41.3 mV at fast_hot, codes 0 and 15, one firing each; overlap
       over the burst 14.0 uA at fast_hot, so no_overlap stays open.
   * - R2
     - A PTAT bias spreads the 2 uA tail from 1.2 to 3.6 uA over corners, so
       the source loop cannot reach 2 mA at slow_cold.
     - serious
     - VGS-over-rhigh reference, flat within 11 percent over the three
       corners in its block testbench. The source drive's NMOS mirror is
       1:8.
     - Loop bench at every corner, schematic: the source OTA carries at
       most 58 percent of its tail at 2 mA (slow_cold, code 15).
   * - R3
     - slow_cold, code 0, 5 to 0 mA: a 3 uA leg needs about 105 ns to slew
       0.6 pF on ``gn``.
     - serious
     - ``gn`` carries only MN (80 um) and the diode stack, about 0.15 pF, and
       the sink leg is 7 uA, so ``gn`` slews in about 15 ns. No separate kick
       was needed in the first cut.
     - Whole sign-off run on KLU options, schematic: overshoot 51.6 mV
       at slow_cold, code 0, one sink firing.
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
     - Whole sign-off run on KLU options, schematic: no_overlap 5.6 uA
       at tt and 14.0 uA at fast_hot (burst), unmet at fast_hot;
       slow_cold stops at 17.1 us.
   * - R6
     - A one-stage sink mirror of minimum units puts 0.41 pF on ``gn``, and
       the ``gn`` pole sits too close to the crossover at code 0, fast_hot.
     - fatal
     - Direct NMOS mirror, its diode a stack of three 0.15/0.13 devices, so
       ``gn`` carries only MN's own capacitance.
     - Whole sign-off run on KLU options, schematic: sink loop 70.5
       degrees or more at fast_hot, code 0, 0.1 mA (loop bench, 24
       points).
   * - R7
     - With the bias spread, N must be about 2600 at slow_cold, and gm rises
       to 45 uS at fast_hot.
     - fatal
     - Flat bias, N of about 1000 (sink) and 2400 (source).
     - Loop bench at every corner, schematic: 63.4 degrees or more at
       all 24 points, the least at fast_hot, code 0, 0.1 mA (source).
   * - R8
     - slow_cold, code 15: a 0.18 uA detector sees 0.22 mV/ns of bus slope
       and needs 84 ns, giving 87 mV of undershoot.
     - serious
     - Speed-up capacitors of about 1 pF hold each bus at 0.77 of a fast
       rail step or more (divider testbench, all corners). The fall and rise
       detectors run at 0.5 uA.
     - Whole sign-off run on KLU options, schematic: undershoot at
       slow_cold, code 15, gives no figure, because the step run's
       operating point fails; overshoot there 36.9 mV.
   * - R9
     - fast_hot: a 20 mA sink leg releases inside the window and drives the
       rail through Vdown while MN still conducts.
     - serious
     - As R1, and a path fires only while its bus is past ``vref`` (S1).
     - Whole sign-off run on KLU options, schematic: function 87.3 mV at
       fast_hot (burst), met; no_overlap 14.0 uA there, unmet.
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
       rail while the supply is below it. MP sits in a well of its own,
       switched to the higher of ``vdd`` and ``out``, and the ``gp`` clamp
       returns to that well, so neither MP's drain junction nor its channel
       conducts backwards.
     - Start-up bench, held-rail case, figure ``reverse_ua`` (own row,
       schematic): 2.19 uA at tt, 1.99 uA at slow_cold, 0.60 uA at fast_hot,
       met. It was 498.5 uA at fast_hot before the well switch.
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
     - Whole sign-off run on KLU options, schematic: every window sample
       that completes has at most 0.94 uA inside the window at fast_hot;
       the source path now releases at fast_hot (detect bench), where
       before it held MP at 0.17 mA inside the window.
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
     - As R9.
   * - S1
     - After a burst the rail rests at Vup, and a 0 to 5 mA step fires the
       source path 20 mV later, at Vset plus 5 mV, inside the dead zone.
     - serious
     - Each path fires only while its fall or rise detector and its own
       window comparator (bus past ``vref``) both agree.
     - Whole sign-off run on KLU options, schematic: 180.1 ns at tt and
       174.8 ns at fast_hot (burst), met; slow_cold stops, so the row
       stays open.
   * - S2
     - The release rule assumed the load still takes 5 mA. A 1 mA step fires
       the full leg, and the rail rebounds 4.5 mA times the release time.
     - serious
     - The step bench also reports the rebound above Vup and runs a 1 mA
       step. The leg is not yet reduced as the deficit falls.
     - Whole sign-off run on KLU options, schematic: the rail stays 47
       mV or more below Vup after the 5 mA step and 41 mV after the 1 mA
       step wherever a step run completes; slow_cold code 15 gives no
       figure.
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

Review of the revised plan and of the proportional feed-forward
---------------------------------------------------------------

Findings T1 to T9 and U1 to U4 come from the review of the first cut and of the revised plan. The proportional feed-forward departs from the revised plan in a few points (its own diode per buffer, a preamplified buffer, no reset by the window comparator, a minimum hold, the operating-point options), and those changes were reviewed by hand calculation and three single-device runs by a reviewer who had no part in them, giving V1 to V5. Results name the run. The whole sign-off run is the schematic run of the sources as committed, at the corner and code given.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - T1
     - Runs aborted with 'timestep too small' and every node NaN: loop
       points, window sweeps, the codes sweep, the burst at slow_cold and
       several step runs.
     - fatal
     - Proportional feed-forward, so no path chatters. Every run uses the
       KLU solver, a 1 pS node shunt, 400 iterations per sweep point, node
       damping and noopiter (design failures list). The loop bench holds
       the rail through 1 kH from a swept source and ties both firing nodes
       low.
     - Whole sign-off run on KLU options, schematic: KLU solved the cold
       operating points that had gone to NaN, and the step, burst and
       detect benches run at trtol=1 (design failures list). Open: 5 of
       180 window runs, step-up at slow_cold code 15, the burst at
       slow_cold and the 2 mA loop point at fast_hot code 0 still stop.
   * - T1a
     - DC sweeps held the rail through 1 ohm, so a path switching milliamps
       at its trip left the sweep without a DC solution, and the codes deck
       wrote no table per code.
     - fatal
     - The rail is held through 1 mohm in every DC sweep, and the codes deck
       names its tables codes_{$c}.txt.
     - Whole sign-off: all 180 window runs and the codes sweep give figures;
       code steps 20.10 to 20.42 mV at tt.
   * - T2
     - The sink OTA's output left its range below MN's 2 mA gate level at
       slow_cold and pulled current out of gn.
     - serious
     - The sink amplifier and buffer feed NMOS diodes folded through a PMOS
       mirror into gn, so neither output rises above about 0.5 V and neither
       can draw current from gn.
     - Loop bench, schematic: the sink loop gives a figure at every 2 mA
       point, 90.1 to 109.2 degrees.
   * - T3
     - The fixed hold current ran as a 10 MHz relaxation oscillation with
       about 30 mV of ripple.
     - fatal
     - Proportional buffer switched on by the detector, kick at firing,
       release by replica current after a 0.7 us minimum hold.
     - Whole sign-off run on KLU options, schematic: one firing per edge
       except step-up at slow_cold, code 0 (two); hold ripple 6.0 to
       45.0 mV on the bench's definition, so the ripple rows stay open.
   * - T4
     - The comparators' 1 um2 pairs gave about 6 mV of offset sigma, beyond
       the half-window at the rail.
     - serious
     - Comparator pairs of 8 and 6 um2 with 6 um2 loads, about 1.7 mV sigma,
       for the 11 mV threshold.
     - Own rows below_margin, above_margin and static_fires from 30 samples
       (window bench); see the pending list for each corner's figure.
   * - T5
     - Edges and idle current were read from net currents, in which one
       device cancels the other.
     - serious
     - Edges from each device's own 10 uA at its own pin; idle current with
       each device's current added.
     - Measurement tests with a device conducting inside the window and with
       a collapsed window.
   * - T6
     - The OTA's 2 um by 2 um load mirror added about 1.5 mV at the input.
     - serious
     - Load devices of 5u/6u (30 um2) and a pair of W/L 40 at 10 um2.
     - Window rows at 3 sigma, code 15; see the pending list.
   * - T7
     - The loop bench printed a figure when one loop failed, and could not
       see a saturated OTA.
     - serious
     - The run fails if either loop gives no figure, if an OTA carries more
       than 60 percent of its tail (from the bus error), or if the phase at
       200 Hz is beyond 30 degrees.
     - Measurement tests of the loop bench; the 2 mA points fail this check
       or abort.
   * - T8
     - fast_hot: the source OTA left its diode at 50 mV, the mirror leaked
       hundreds of nA into gp, and MP carried 71 uA at Vset.
     - fatal
     - Output cascode on each OTA, 10 nA bleed on each diode, stacked
       minimum-length mirrors, series switches in the feed-forward mirrors.
     - Scratch window sweep without mismatch, fast_hot, code 0: MP 0.7 uA and
       MN 0.09 uA at Vset. The burst at fast_hot still reads 152.6 mV and 937
       ns inside the window, so function stays open.
   * - T9
     - The whole CI took about an hour, and one burst run over 20 minutes.
     - serious
     - No chatter, trtol dropped from the transient decks.
     - The whole sign-off of signoff/ldo.toml ran in 21 minutes on 8
       shared cores; the step runs take 40 to 80 s and the burst at
       slow_cold about 4 minutes.
   * - U1
     - Releasing the buffer at 1 mA would leave the linear loop 22 mV short,
       and the path would cycle.
     - fatal
     - Release at 50 nA of replica current, about 0.1 mA at the device. The
       window comparator does not end a path, because it trips 11 mV beyond
       the edge (change reviewed, V5).
     - Whole sign-off run on KLU options, schematic: one firing per edge
       for 5 and 1 mA wherever a step run completes, except slow_cold,
       code 0, 5 mA (two).
   * - U2
     - A PMOS-input sink buffer saturates below MN's 2 mA gate level at
       slow_cold.
     - fatal
     - The sink buffer's diode is folded into gn like the linear path's.
     - Whole sign-off run on KLU options, schematic: overshoot 36.9 to
       53.1 mV at every corner and code, the worse of both starting
       edges, met.
   * - U3
     - At firing the bus is only 7 to 18 mV past vref, so the buffer alone
       delivers a fraction of its tail.
     - serious
     - One-shot kick of 3 uA for about 40 ns into the buffer's diode, and a
       preamplifier of gain two before the buffer's output pair.
     - Whole sign-off run on KLU options, schematic: undershoot 37.0 to
       54.1 mV wherever a step run completes.
   * - U4
     - A 100 nA bleed on gn or on the diode node costs 9 to 13 mV at the rail
       at code 15.
     - serious
     - Diode bleeds of 10 nA, fold bleed 8 nA, gn bleed 25 nA; the leakage
       margin sits behind the mirrors, and the OTA's M2 is 5 percent wider to
       cancel the rest.
     - Without mismatch the edges lie within 3.5 mV of target at tt and 6.5
       mV at slow_cold, code 15 (scratch window sweep). Window rows at 3
       sigma are in the pending list.
   * - V1
     - fast_hot: the unswitched linear mirrors leak about 10 nA per um with
       the gate at vss, multiplied by 2080 into MN and about 300 into MP.
     - serious
     - None needed for the drawn sizes: the stacked minimum-length devices
       leak far less than the single 1u/1u device of the estimate.
     - Does not hold as estimated: scratch window sweep at fast_hot, code 0,
       without mismatch, MN 0.09 uA and MP 0.7 uA at Vset.
   * - V2
     - A 100 pS shunt at every node sets the idle nodes of the switched
       buffer and can start the self-biased reference without its start-up
       circuit.
     - serious
     - Holds, and worse than stated: the shunt also moved the window edges
       by up to 7 mV at slow_cold. The sign-off now runs on KLU, where every
       operating point at slow_cold solves with a 1 pS shunt, so the shunt
       is back at 1 pS (1 pA at 1 V against bleeds of 8 nA or more). With
       the start-up pull-down (XMKU) taken out of a copy, the reference
       still started, at tt and at slow_cold, and without the shunt that run
       stops, so the runs cannot tell whether leakage or the shunt starts
       it. Still open.
     - Window bench at slow_cold, codes 0, 4, 8 and 15, no mismatch, KLU and
       1 pS: every sweep completes, Vup error 5.1 mV at code 15 against
       12.5 mV with 100 pS. Scratch start-up runs without XMKU, first
       transient of the start-up bench: core current 6.99 uA at tt and
       6.75 uA at slow_cold at 39 us, the same as with XMKU. Listed in the
       pending list.
   * - V3
     - The proportional error at 5 mA is 56 mV at the rail at slow_cold, code
       15, against 25 mV budgeted.
     - minor
     - Budget counted per code at the rail; the undershoot row holds on the
       measured runs.
     - Row undershoot at slow_cold, code 15: 56.4 mV.
   * - V4
     - The detector's time constant falls to about 16.5 us at fast_hot, below
       the plan's 20 us.
     - minor
     - Not changed yet. A shorter time constant only makes the detector less
       sensitive.
     - Open, listed in the pending list.
   * - V5
     - The buffer reaches 9.1 mA, not 10 mA, at slow_cold, code 15.
     - minor
     - Not changed. A 5 mA step needs less. The sink side's current at MN's
       10 mA gate level is not yet measured.
     - Open, listed in the pending list.

Review of the well switch and the hold followers
------------------------------------------------

Findings W1 to W6 (MP's switched well) and F1 to F6 (the sink hold's
follower) come from a review by a reviewer who had no part in either change,
reading the specification, the plan and the two netlist changes, with short
runs of cut-down circuits that hold only the changed devices. Figures marked
as estimates come from those cut-down runs, with the bias unit assumed.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - W1
     - slow_cold, code 15, rail at 0.70 V: the well switch's vdd device has
       0.26 to 0.38 V of gate drive, so 100 nA drawn from the well drops it
       120 mV, and at a 0.825 V rail 628 mV (estimate). The well of a 10 mA
       device then hangs on megohms, a latch-up exposure.
     - serious
     - Not fixed. A hard tie from vdd gated by an inverter supplied from the
       well held it, but stalled the held-rail start-up run at slow_cold
       (design failures list).
     - Open, listed in the pending list.
   * - W2
     - Each gate clamp takes its charge from the well, which dips 46 to 146
       mV. Only hand-overs every 2 us with the rail at 0.80 V build the dip
       up (404 mV, MP at 18 uA while MN sinks; estimate).
     - minor
     - Covered by a fix of W1; a larger well capacitor also helps.
     - Burst bench at slow_cold, overlap figure (whole sign-off run).
   * - W3
     - With vdd off, gp now sits at the held rail, so every other PMOS with
       its drain on gp and its bulk on vdd (the source drive's diode and
       bleed, the source kick) feeds the rail into vdd.
     - serious
     - Not fixed. The start-up row reads vddp only.
     - Scratch held-rail runs of the output stage's change: 2.7 uA into the
       vdd pin at tt, 5.5 uA at fast_hot. Listed in the pending list.
   * - W4
     - Supply ramp with the rail held at 0.70 V.
     - minor
     - None needed: the well follows the higher supply.
     - Start-up bench, ``reverse_ua`` (own row).
   * - W5
     - The well capacitor is a thin-oxide gate and leaks 1 to 33 nA.
     - minor
     - A MIM capacitor would not leak. Kept, because the leak is within the
       idle budget.
     - Idle current bench at tt (quiescent row).
   * - W6
     - The drawn core must put MP, both switch devices, the clamp and the
       pull-up on the well net.
     - minor
     - Drawn so.
     - LVS of the drawn core against ``core.sp`` in ``signoff/core.toml``.
   * - F1
     - The follower holds ``slow`` below the bus, -7.1 mV at fast_hot with
       the bus at 0.30 V, with a mismatch sigma of 2.45 mV (estimate), so at
       3 sigma a re-armed detector could fire on a static bus.
     - serious
     - Not changed yet. A cascoded mirror or an offset that puts ``slow``
       above the bus would remove it.
     - Window bench, ``static_fires`` (own row), 30 samples at every corner,
       and the step-down firings.
   * - F2
     - The hold slews 2 pF from two bias units, 1.2 to 2.2 us to close a 64 mV
       gap (estimate), so a short firing could re-arm with the gap open.
     - serious
     - Not changed yet.
     - Own rows ``fires_1ma`` and ``fires_release``.
   * - F3
     - The follower's gate adds about 0.1 pF to the divider tap (estimate).
     - minor
     - None needed: the bus pull at firing fell from 35 mV to 0.2 mV.
     - Step-down and detect benches.
   * - F4
     - The followers draw two bias units each at all times.
     - minor
     - Within the 12 uA limit and the 8 uA stretch goal.
     - Quiescent row at tt.
   * - F5
     - The source hold had the same charge dump onto ``fb_dn``.
     - serious
     - The source hold has its own follower.
     - Detect bench at the three corners: the source path holds through the
       low step.
   * - F6
     - At enable ``slow`` takes about 2 us to slew to the bus. If ``release``
       came sooner with the rail above Vup, the sink path could fire on
       arming (estimate).
     - minor
     - None needed while ``release`` follows the bias by several
       microseconds.
     - Start-up bench.

Findings from the drawn core's extraction
-----------------------------------------

Findings D1 to D3 come from the extraction of the drawn core
(``signoff extract signoff/core.toml``) and from burst runs at tt with its
wiring written onto the schematic's nets (``make wiring``), not from a
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - D1
     - The estimated wire loads were far below the drawn ones: 30 fF
       against 154 fF on gp, 50 fF against 644 fF on vbp, 60 fF against
       267 fF on fb_dn, and none at all on the feed-forward blocks' nets.
     - serious
     - The sign-off now carries each schematic net's drawn wiring as one
       grounded capacitor (9.4 pF over 186 nets).
     - Every bench of ``signoff/ldo.toml``.
   * - D2
     - With that wiring the readout-burst profile fails: 463 mV at tt and
       864 mV at fast_hot, against 57.1 mV without it. The wiring of the
       feed-forward blocks alone gives 450 mV, that of the gate drives alone
       342 mV, and that of the buses alone 65.0 mV.
     - critical
     - Mended by the sequencing change of findings G1 to G3 below.
     - Burst bench at the three corners (function, function_tt,
       no_overlap, dead_zone_conduction rows); results under G1.
   * - D3
     - fb_dn runs beside vref_f (67 fF) and beside the source detector's
       recent level (46 fF), so a bus edge moves the reference and the
       detector's own threshold with it. A grounded capacitor does not
       model this.
     - serious
     - In part: each tap's trunk runs between static trunks, 2 um from
       each, which took 36 fF to ``arm_snk`` off fb_up. Inside the blocks
       fb_dn still couples 53 fF to vref_f and 52 fF to its recent level.
     - Extraction of the drawn core, and the burst on the extracted core
       (``make drawn``, outside CI).

Review of the drawn core and of its sequencing
----------------------------------------------

Findings G1 to G9 and H1 to H5 come from a review of the drawn core (its
netlists, layout and pending list, a clean-clone CI run, and short runs at
tt with the sequencing nets saved) and from a hand review of the revised
plan. G4 and G6 to G8 concern the extracted sign-off and the floor plan and
are kept for that work, except where a run below already covers them. The
sequencing change that answers G1 to G3 and H1 to H3 was then reviewed by
hand calculation by a reviewer who had no part in it, with the
specification, the plan and a description of the change, giving K1 to K7.
Results are from ``signoff sim`` runs of the schematic netlists with the
drawn core's wiring on their nets, named by bench, corner and code.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - G1
     - Burst, tt, code 8, with the drawn wiring: the source path stays
       fired 1.5 us after the load releases, because its release sense, a
       50 nA pull-up, slews 130 fF of wiring at 0.43 V/us. The burst reads
       463 mV.
     - fatal
     - The replica's buffer sits beside the replica (3.7 fF on the sense
       node), each activity flag is a 1:20 replica of its device against
       1 uA with its gate beside it (5 to 6 fF), and the window
       comparator's inside state resets the latch.
     - Burst bench, code 8, on the circuits of commit b5cab43: 89.3 mV at
       tt, 91.3 mV at slow_cold and 90.4 mV at fast_hot, overlap 3.4, 1.9
       and 5.0 uA, conduction inside the window 165, 880 and 127 ns. Met
       there on the schematic but for conduction inside the window at
       slow_cold (pending, first attempt, see the design failures).
   * - G2
     - Same run: the sink path, armed with the rail 230 mV above Vset, never
       fires, because its recent level followed the bus while disarmed.
     - fatal
     - For about 0.1 us after the other side's device lets a side arm, the
       window comparator's level alone fires the path.
     - Burst bench as under G1. No step bench arms a path with its bus
       already past its trip, so this case is seen in the burst only.
   * - G3
     - The activity flags hang on 60 nA and lag their devices by about
       0.7 us, so a side stays disarmed after the other device has stopped.
     - serious
     - Disarming reads only the other device's flag (not its latch), and
       the flag falls within about 11 ns of its device (scratch run of a
       step from the sink edge, tt, code 8).
     - no_overlap and dead_zone_conduction rows of the burst bench, results
       under G1.
   * - G5
     - Step-up, slow_cold, code 15: the kick drives MP to 12 mA, the rail
       rises 34 mV and dips 24 mV again while the buffer holds 4.5 mA 51 mV
       below Vdown.
     - serious
     - Not mended. The kick still has a fixed length and the buffer a fixed
       tail, so the hold-ripple rows stay unmet.
     - hold_ripple rows of the step benches, listed in the pending list.
   * - G8
     - 10 of 180 window runs and the slow_cold burst abort.
     - serious
     - The burst at slow_cold now completes. The edge sweeps start both
       halves at the set point, the comparator's hysteresis finger is
       steered so that no node floats, and the node shunt is 10 pS. DC
       sweeps still have no node damping, so a sweep can still fail at a
       point where a latch changes state.
     - Clean-clone CI run of commit f17cd73: 32 of 179 window runs, 5 of
       24 loop points and the step-down run at tt, code 15, still give no
       value (mostly points where a flag or latch changes state inside a
       sweep, which then falls back to gmin stepping). Open, in the pending
       list.
   * - G9
     - Idle bench on the extracted core, tt, code 0: a detector crawls from
       1.2 V to 0 V over 9 us while its recent level settles and holds an
       inverter at mid-supply, 14.6 uA against 12.
     - serious
     - Every feed-forward comparator has hysteresis, so its gain stage
       snaps, and its pull-up draws nothing in the idle state.
     - Idle bench at tt (CI run of commit f17cd73): 7.30 uA at code 0 and
       7.51 uA at code 15, judged from 80 to 100 us once its two halves
       agree within 2 percent, with the supply current printed every
       10 us. At code 0 the sink's rise detector stays high for about
       45 us after enable, while the recent level catches up with a bus
       that was still settling at release (K3), and falls once at about
       50 us. The core configuration's idle bench on the extracted core
       reads 6.98 uA.
   * - H1
     - A rule that fires an armed path whenever its bus is past the window
       comparator's trip re-fires it at each release at slow_cold for parts
       at 1.5 to 3 sigma.
     - fatal
     - The level fires a path only in the 0.1 us after arming. Each window
       comparator has hysteresis from a steered finger, about 13 mV at the
       bus.
     - Hysteresis block bench, 30 samples: trip less release at 3 sigma
       12.2 and 12.4 mV at tt, 10.3 and 10.5 mV at slow_cold, 14.5 and
       14.6 mV at fast_hot (rows below_hysteresis and above_hysteresis,
       at least 6 mV, met).
   * - H2
     - The buffer loop is shown only at 2, 5 and 10 mA, while the path
       stays fired down to 0.1 mA, where the diode and gate poles leave 0
       to 20 degrees.
     - serious
     - Not mended in the circuit (the buffer's tail is fixed). The buffer
       loop's stability is now an own row at 0.1, 0.3, 2, 5 and 10 mA.
     - Buffer loop bench (circuits of commit 3eab31b): 15 to 45 degrees at
       0.1 and 0.3 mA at 17 of 58 points, 61 degrees or more at 2 mA and
       above, no figure at slow_cold, code 15, 10 mA. Row
       buffer_phase_margin unmet, first attempt, pending.
   * - H3
     - slow_cold, code 15, 5 to 0 mA from a source hold still carrying
       current: only MP's slow nodes turn it off, and the sink arms late.
     - serious
     - The window comparator's return inside switches the side's own diode
       node and gate off for about 80 ns, and the flag re-arms the other
       side within about 11 ns.
     - Step-down from a source hold of 0.5 mA (CI run of commit f17cd73):
       109.8 mV at tt, 113.1 mV at slow_cold and 107.5 mV at fast_hot,
       code 0, and 82.8 to 88.1 mV at code 15 (hand_over_overshoot, unmet,
       first attempt). The hold by the linear loop alone never trips the
       window comparator, so no pulse comes (K6).
   * - H4
     - A fixed kick of about 5 mA (12 mA at slow_cold) lifts the rail
       18 mV against a 1 mA deficit.
     - serious
     - Not mended. A kick rebound no longer ends the path (K1), but the kick
       still has a fixed length.
     - hold_ripple_1ma row, listed in the pending list.
   * - H5
     - slow_cold, code 15: the held error at 5 mA puts the undershoot table
       at 101 to 109 mV.
     - serious
     - Not mended (fixed buffer tail). The undershoot row is met at every
       corner in the runs under K1.
     - Undershoot 59.2 to 65.0 mV over the three corners and both codes
       (CI run of commit f17cd73), met.
   * - K1
     - slow_cold, code 0, a 0 to 0.6 mA step: the kick lifts the rail
       inside, the inside state resets the latch at once, and the detector
       fires the path again about every 1 us (estimate).
     - fatal
     - The inside state holds the buffer off but resets the latch only
       after the 0.7 us minimum hold, so the buffer takes over again without
       a new kick if the rail falls back.
     - fires_1ma and fires_5ma rows of the step-up bench. No bench runs a
       0.6 mA step.
   * - K2
     - The comparators take 60 to 110 ns at a hand-over, so the 0 to 5 mA
       edge that comes while the sink holds the buck's surplus reaches about
       100 mV below Vdown at tt, and an estimated 105 to 125 mV at
       slow_cold.
     - fatal
     - The gain stage's pull-up is four bias units, idle-free, and the flags
       are local. A follower hold with a boosted window comparator tail met
       the burst but stopped the edge sweeps' first operating points, so it
       was not kept (E2).
     - Burst bench, whose load returns at 35.1 us while the sink holds the
       surplus: code 8 under G1, codes 0 and 15 under E2.
   * - K3
     - The arming one-shot also followed enable, so a path could fire on
       the level while the buses still settle from vss.
     - serious
     - The one-shot's node is held low while release is low, so it acts
       only when the other side's device lets a side arm.
     - Idle bench at tt, code 0: with the one-shot held, the linear loop
       still drives MP to 3.5 mA into the held rail about 3 us after
       enable, because release comes while the buses settle from vss. That
       part stays open.
   * - K4
     - A detector whose pair and follower offsets together fall in its
       4 mV hysteresis band stays high after a hold, so set stays high and
       the replica cannot reset the path (3 sigma estimate).
     - serious
     - Not mended. The window comparator's inside state still ends such a
       path once the rail is back inside.
     - Open: no bench looks at a static bus right after a hold with
       mismatch.
   * - K5
     - The detector's node, tied to the bus while disarmed, shares its
       charge onto the bus at each disarm.
     - minor
     - Not mended.
     - Open.
   * - K6
     - The switch-off pulse is keyed to the window comparator, so a hold by
       the linear loop alone below about 0.45 mA gets no pulse, and a
       release at 3 sigma can come with MP at about 0.2 mA.
     - minor
     - Not mended.
     - Open.
   * - K7
     - With en low the nodes held only by bias currents settle where
       leakages balance, and a standard cell on one can draw tens of uA.
     - minor
     - Not mended.
     - Open: no bench measures the disabled current of the whole core.


Findings from crossings outside the sign-off corners
----------------------------------------------------

Findings E1 to E3 come from runs of the whole regulator at a crossing of
the specification's ranges, at codes, on the extracted core or at times
after enable that the sign-off leaves out, not from a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and result so far
   * - E1
     - ss, 1.08 V, 85 C: ``vref_ok`` trips at 0.322 V, so ``release`` never
       rises.
     - fatal
     - Threshold at 10/48 of ``vdd`` from a divider, balanced pair.
     - ``make crossings``: 0.227 to 0.287 V over corners, ranges and
       mismatch.
   * - E2
     - Burst hand-overs: disarmed 2 pF holds and 1 pF speed-up capacitors
       hold each bus back; codes 0 and 8 miss, 115.3 mV extracted,
       slow_cold, code 0.
     - fatal
     - Not mended; four attempts (design failures list).
     - ``burst_codes`` crossing rows, ``make drawn``.
   * - E3
     - Step from the idle rail 20 us after enable: the source detector's
       recent level lags ``fb_dn`` by 61 mV, 115.4 mV at slow_cold, code 0.
     - serious
     - None; the Results section of snipe-rail states that the figures
       hold once the recent levels have settled.
     - One-off step runs, not kept: 88.8 mV at 60 us, 81.3 mV at 150 us.
