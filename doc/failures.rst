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

``vref_ok`` never rose with slow transistors above about 45 C
   The threshold was a fifth of VGS(M1), taken at a tap of the reference
   resistor, plus the built-in offset of a 1:20 pair into a 20:1 load. Slow
   NMOS raise VGS(M1), and the offset grows with absolute temperature, so at
   ss, 1.08 V, 85 C with slow passives the threshold reached 0.322 V against
   a 0.30 V reference, and ``release`` never rose. The sign-off corners pair
   slow transistors with cold, so no bench had run the case. The crossing
   slow_hot now does: there the block testbench gave a threshold of 0.322 V
   and two flag errors, the start-up bench stopped on a ``release`` that
   never rose, and the window bench found no source edge. The threshold is
   now 10/48 of ``vdd`` from an rhigh divider that the enable switches, read
   by a balanced pair. ``make crossings`` gives 0.230 to 0.284 V at every
   transistor and passive corner at both ends of the supply and temperature
   ranges, and 0.227 to 0.287 V at 3 sigma of mismatch at tt. The divider
   draws 0.12 uA at tt.

``vref_ok`` trip 5 mV late, with 6 mV sigma, at ff, 1.32 V, 85 C, slow passives
   In the first balanced comparator, with 4 um by 4 um loads, the bias unit
   there is about half its design value, and the load diode sat at 33 mV,
   where the mirror has little gain. Loads of 2 um by 12 um keep the diode
   above 100 mV, and trial ramps with 30 mismatch samples gave 1.5 mV sigma
   at that corner as at tt.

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

Transients stopped with 'timestep too small' at feed-forward events
   Burst, step-down and step-up runs aborted whenever a feed-forward path
   switched, always naming ``vref``. That node is only the first free node
   of the netlist, and every node failed at once. With the floating-point
   invalid trap set under gdb, the PSP model's evaluation was the first to
   produce a NaN, although it does so harmlessly elsewhere too, so the
   offending instance was not found. The same abort came with ideal
   resistors and capacitors in place of rhigh and cmim, with looser
   tolerances, with ``itl4`` from 4 to 100 and with the trapezoidal method.
   Two changes made the runs complete. First, the shared bias lines carried
   only 50 fF of wire, and the saved waveforms showed ``vbp`` jumping by
   14 mV as the sink leg switched. ``vbp`` now has 1.35 pF to ``vdd``,
   ``vbn`` 0.6 pF to ``vss``, and each leg's gate is fed through 200 kohm.
   Second, the sign-off runs ngspice with ``trtol=1``, so the time step
   stays short through each feed-forward edge. That costs about four times
   the run time of the default (7). The step-down bench at tt, codes 0 and
   15, aborted without it and completed with it. That cure is partial. Once
   node damping was added (next entry) the trajectories moved, and the
   sign-off run again aborts step-up at tt, code 15, step-down at tt, code
   0, both step-down runs at slow_cold and the burst at slow_cold. The
   offending model instance is still unknown, and these rows stay open.
   The earlier trials (a decoupled ``vref`` pin, a filtered ``vref`` for the amplifiers, an
   isolated ``vref_ok`` pair, ``maxord=2`` and ``rshunt``) stayed in,
   although none of them was the cure.

Feed-forward comparators slow and chattering
   The comparators' first stage can only swing up to its tail, about 0.7 V
   with the bus at 0.3 V, and it drove an inverter whose threshold is near
   0.6 V. The output crossed that threshold slowly and without margin, so
   the fall detector fired about 125 ns after the bus crossed its threshold
   and the source path chattered at about 12 MHz with the rail 40 to 58 mV
   below Vdown (burst, tt, code 8). An NMOS gain stage with a threshold
   near 0.35 V now sits between the pair and the inverter. The first firing
   came 60 ns earlier and the rail stayed within 30 mV of Vdown in the same
   run.

Free-rail operating points failed in the step benches
   With the buck equal to the load the rail has no defined level inside
   the window, and ngspice's operating point fell back to a transient one
   or failed (step-down, tt, code 0). Each transient bench now starts with
   the rail forced to the edge measured in the same run, with the buck
   10 uA short of (or beyond) the load so that the edge is also the rail's
   rest point, and fades the force out over 100 ns from 1 us. The runs then
   start within 10 uV of the measured edge.

Sink edge 11 mV above target
   The sink amplifier must supply the gn bleed (about 100 nA) before MN
   conducts, which costs about 4 mV at the bus and 8 mV at the rail at code
   8. The sink path's window comparator has no such offset, so it fired up
   to 15 mV inside the measured window and MN sank up to 7 mA there for
   9.6 us of the burst (tt, code 8). The bleed is now about 25 nA, and Vup
   then sat 5 mV above target at code 0 and 7 mV at code 15 (step-up, tt).
   The window comparator still trips about 8 mV below the measured Vup.

Overlap of 80 uA at the start of each burst
   The cross clamp on gn returned to ``vssp`` and the one on gp to
   ``vddp``, so the gate charge that a clamp removed showed as device
   current in the output devices' own pins. Both clamps now return to
   ``vss`` and ``vdd``. A 10.3 uA reading of under 1 ns remains at tt,
   while the gp clamp charges MP's gate, and is listed as open.

Operating points of the loop bench failed
   With the rail driven by a DC current the loop bench's operating point
   ran through gmin and source stepping and failed, at every current and
   code at tt. The sign-off now sets ngspice's ``nodedamping``, which
   limits large Newton updates at operating points. The source and sink
   points at code 0, 0.1 mA then solved (84.7 and 90.1 degrees). The other
   23 points of the sign-off run still abort, as do some points of the window
   and codes sweeps near the sink window comparator's threshold, with the
   same NaN from the MOS model.

Proportional feed-forward
-------------------------

Each entry below comes from a scratch run of the whole regulator on the
schematic netlists without mismatch, at the corner and code given, unless it
names a sign-off bench.

MP carried 71 uA with the rail at Vset (fast_hot, code 0)
   At 85 C the source amplifier left its diode at 56 mV, because its load
   mirror went into triode before it could sink the input pair's residual
   current, and the 5u/0.5u mirror after it then drove 250 nA into ``gp``
   against a 100 nA bleed. A 20 nA bleed on the diode did not move it.
   Each amplifier now has a PMOS output cascode with its gate at ``vss``,
   so it cannot hold the diode up, and the diode has a 10 nA bleed. The
   mirrors on ``gp`` and into the sink fold are stacks of minimum-length
   devices, which leak about a tenth of a single 0.5 um device with the gate
   at ``vss``, and the feed-forward mirrors have a series switch that is open
   while the path is idle. MP now carries 0.7 uA at Vset there.

Window 11 to 16 mV wider than its target (tt and slow_cold, code 15)
   The bleeds on the diode and the fold cost about 2 mV at the bus, and the
   load mirror's drain voltages, 85 mV apart, another 2 mV. The diode and
   fold bleeds were cut to 10 and 8 nA, the cascode widened so that the
   mirror's drains sit within 30 mV, and the amplifier's M2 made 5 percent
   wider. Without mismatch the edges then lie within 3.5 mV of target at
   tt and 6.5 mV at slow_cold, code 15.

Rail 112 mV below Vdown while the buffer held 5 mA (tt, code 15)
   The first buffer was one pair with W/L of 11 in moderate inversion, so
   it reached a quarter of its 6 uA tail only at 33 mV of bus error. Its
   tail also bounds the device current, which must stay below 20 mA at
   fast_hot, so its gain cannot be raised by the tail alone. The buffer now
   has a preamplifier with a gain of about two and an output pair of W/L 80
   on a 10 uA tail. Held on, it carries 5 mA at 15 to 25 mV of bus error and
   at most 16.3 mA at fast_hot.

Path cycled once the window comparator reset it (tt, code 15)
   The reset once included the window comparator's inside state. That
   comparator trips 11 mV beyond the edge, so it reset the path 10 us after
   the step while MP still carried 2 mA, the rail fell again and the path
   fired five times. The window comparator now only gates the firing.

Path fired again right after its kick (slow_cold, code 0)
   The kick lifted the rail back past the buffer's threshold, the replica
   read a low current, and the path released within 70 ns and fired again.
   A reset is now refused for about 0.7 us after firing.

Operating points failed at slow_cold
   With the new core the operating point failed at slow_cold for codes 0,
   4 and 8, with gmin and source stepping and with the transient op, and
   every node went to NaN. Which device first returns a NaN is still not
   known: removing any one feed-forward block, or replacing every rhigh by
   an ideal resistor, moved the failures to other codes instead of removing
   them. With a 100 pS shunt at every node (``rshunt=1e10``), node damping
   and ``noopiter`` every operating point at 3 corners and 5 codes solved,
   and these options now apply to every sign-off run. ``trtol=1`` was
   dropped from the transient decks, because it only served the first cut's
   chatter.

Runs that stopped with every node at NaN
   A debug build of ngspice 45.2, with a check after each linear solve, named
   the first node to run away. In the window sweep at tt, code 0, sample 3,
   the second Newton iteration of the sweep's first point moved the node
   between the PMOS devices of the output stage's ``sg13g2_nor3_1`` (``XAS``)
   from 0.32 V to 3e11 V, and the next iteration returned NaN from the MOS
   model at every node. Other failing runs started the same way at a stack
   node of another standard cell (``XAN``, the one-shot's gates). The kit's
   PSP model limits no Newton step, so nothing holds such a node back. A DC
   sweep solves its first point by a plain Newton iteration from zero before
   any gmin stepping, and ngspice's node damping acts only at ``.op`` and
   transient operating points, so the stepping that followed began from NaN
   and failed too. A transient step rejected after NaN also keeps the NaN.
   With the KLU solver the same first point solved, as did the six other
   window runs at tt that had failed, the step-down run at tt, code 15, and
   the burst at slow_cold (scratch reruns of the sign-off's own run folders).
   The sign-off now runs on KLU. At fast_hot, code 15, four window sweeps in
   60 and the step-up bench's own edge sweep still stopped, each at the grid
   point where an activity flag sat halfway through its switching (the
   source flag's inverter at 0.7 V in a 0.05-step sweep). The same point
   failed from below and from above, with steps of 1 and of 0.05. Allowing
   400 iterations at each sweep point (``itl2``) rescued three of them. A
   second sweep on a grid half a step over rescued the rest in scratch
   reruns, but it was not kept, because the sign-off discards every run
   whose log holds an aborted analysis, even one that a later analysis
   replaces. In the whole sign-off run after these changes, 3 of 180 window
   runs, step-up and step-down at slow_cold, code 0, and the burst at
   slow_cold still stopped with a NaN, each at a different place.

Window edges moved by the node shunt (slow_cold, code 15)
   The 100 pS shunt at every node (``rshunt=1e10``) drew about 50 pA from each
   node of the drives and the folds, which run on 8 to 25 nA bleeds. It put
   Vup 12.5 mV above its target and Vdown 1.3 mV above its own, against 5.1 and
   -5.4 mV with a 1 pS shunt (``signoff sim ... window --corner slow_cold
   --samples 0``, KLU). With KLU every operating point at slow_cold solved at
   1 pS, so the shunt went back to 1 pS.

MP fed a ramping supply from the held rail (startup, fast_hot)
   MP's bulk sat on ``vddp``, so with the supply below the rail its drain
   junction to the well conducted 498.5 uA. A well switch alone (the well on
   the higher of ``vdd`` and ``out``) still left 221.9 uA, because the gate
   clamp, returned to ``vdd``, pulled ``gp`` down toward the low supply and MP
   conducted backwards through its channel. Returning the clamp's bulk alone
   to the well left 140.5 uA. The clamp's source and bulk, MP's bulk and the
   ``gp`` pull-up now sit on the switched well, which is fed from ``vdd`` so
   that the clamp's charge stays out of MP's own pin. The clamp's edge then
   kicked the light well by about 12 mV, a 4 uA spike of 0.2 ns in ``vddp``.
   A PMOS gate of 80 square micrometres on the well (``XCW``) took the peak
   to 2.19 uA at tt and 0.60 uA at fast_hot. Its gate leakage adds 6 nA to the quiescent
   current at tt.

Step figures that moved with the time step (step-up, tt, code 0)
   At ngspice's default truncation tolerance (``trtol=7``) the step-up run
   read 54.7 mV of undershoot and two firings. With ``trtol=1``, with
   ``trtol=0.3`` and with a 10 ns maximum step it read 36.7 mV and one firing,
   within 0.02 mV of each other. The long steps let the one-shot's ``young``
   fall in one step of up to 4 ns, during which the latch lost its state and
   the path fired again. The step, burst and detector benches now run at
   ``trtol=1``, which costs 10 to 20 percent of their run time. The same
   setting let the step-up and step-down runs at slow_cold, code 0, and the
   burst at slow_cold finish where they had stopped with a NaN.

Source-edge overshoot of 126 to 137 mV (step-down)
   The sink path's hold switch joined its recent-level node (2 pF) straight
   to ``fb_up``, a divider tap of about 1.7 pF. When the rail crossed the whole
   window before the path fired, the recent level lagged the bus by 64 mV,
   and the charge sharing pulled the bus 35 mV down, below ``vref``, so the
   buffer carried nothing once the kick ended. The hold is now driven from a
   follower of the bus, and the overshoot from the source edge fell to 50.9 mV
   at tt, code 0 (scratch run at the earlier options). The follower sits about
   1.2 mV below the bus, so after a hold the detector trips at about 9.8 mV
   instead of 11 mV.

Sink loop with 14 degrees of phase margin at 0.1 mA (slow_cold, code 15)
   In weak inversion MN ran at about 6600 times the current of the diode
   stack on ``gn`` instead of the 1040 it has at 10 mA, and the gn bleed
   took 52 nA of the fold's current, so at 0.1 mA the stack carried only
   15 nA. Its pole fell near 750 kHz, below the 1.1 MHz crossover that the
   raised current gain gave. The fold's own pole, near 10 MHz, was not the
   cause. A second diode of 0.3/0.13 now sits on ``gn`` behind a limiter of
   two bias units, so it carries most of the gate current below about
   0.2 mA and saturates above it, and the gn and fold bleeds were halved
   (l from 10 to 40 um and from 20 to 40 um). The sink loop then has 77.1
   to 98.5 degrees at 0.1 mA at every corner and code (loop bench, schematic,
   KLU options). A limiter of one bias unit gave only 55 to 60 degrees,
   because its triode resistance of about 0.5 Mohm degenerated the new
   diode. A single diode degenerated by rhigh was rejected, because its
   ratio ran from 1550 at slow_cold to 440 at fast_hot.

Loop points with no figure at 2 mA
   Each fresh operating point of the loop bench could land on the set state
   of a feed-forward latch, the other DC solution of that cell, and a buffer
   then drove milliamps into the device ("no assignment found", or the
   wrong device current). Nodesets on the latches did not hold through gmin
   stepping. The bench now ties both firing nodes to ground through 100 ohm,
   because its row asks for the feed-forward idle and a reset latch carries
   no current there. The source loop still gives no figure at 2 mA at tt,
   code 15, and at slow_cold, where its OTA carries 64 to 83 percent of its
   tail, against the bench's limit of 60 percent.

Source OTA at 83 percent of its tail at 2 mA (loop, slow_cold, code 15)
   With the 1:5 NMOS mirror and MP's 1:300 diode, MP at 2 mA needed 1.42 uA
   from an amplifier whose tail reads 1.74 uA at slow_cold. The mirror only
   reached 1:4.7 there, because its diode sat at 0.57 V against 0.43 V on
   ``gp``, and the high diode left the output cascode in triode and only
   0.13 V across M2. The mirror is now 1:8, 8 um on each device of its
   stack, for an overall ratio of about 1:2400. The loop bench (schematic,
   every corner) then reads the source OTA at 48 and 58 percent at slow_cold,
   codes 0 and 15, 36 and 42 percent at tt and 33 percent at fast_hot,
   code 15, all at 2 mA. The larger mirror gates and the smaller diode
   current lower the diode node's pole, so the source margin at fast_hot,
   code 0, 0.1 mA fell from 69.1 to 63.4 degrees. The source edge moved
   1.1 mV toward its target at tt and 0.9 mV at slow_cold (window, no
   mismatch).

Sink operating point failed at fast_hot, code 0, 2 mA (loop)
   The damped operating point at the sink side's held rail (0.486 V) went
   into gmin stepping, whose first iteration threw the stack nodes of the
   output stage's arming gates (``XAS``, ``XAN``) to 0.8 and 1.4 kV. Node
   damping shrank them by only about a tenth an iteration, so dynamic gmin
   stepping ran out of its 100 iterations, and true gmin stepping, source
   stepping and the transient operating point failed after it (debug
   build). Once the source mirror had changed, the fine sweep before it
   failed too, at its first point, in the same fallback. The loop bench now
   allows 1000 iterations at an operating point (``itl1``). Dynamic gmin
   stepping then completes at both places, and the point gives 88.3 and
   80.4 degrees.

Source path never released at fast_hot (detect bench)
   With the rail back at the set point, the buffer's output pair still split
   its tail 6.1 to 2.7 uA, and the 1:1 mirror could sink the 2.7 uA only in
   triode, so ``ff_src`` stayed at 36 mV. At 85 C the drive's diode conducted
   34 nA there, 0.17 mA at MP, and the replica read 63 nA against its 50 to
   63 nA reference, so the path never released and MP conducted inside the
   window. Wider mirror devices (16 um) only took the output to 26 mV. The
   buffer now has a copy of its output pair at a twentieth of its width,
   with a 9:8 mirror, which trips just before the buffer starts to source
   and then clamps the output to ``vss``. With a 5:4 mirror the step-up run
   at fast_hot, code 15, started with the path already fired, and with 1:1
   its operating point failed. At 9:8 the path releases 0.13 us after the
   rail returns, and MP then carries about 0.6 uA.

Source path released 0.8 us after firing with the rail still low (detect, tt)
   Two causes. The source hold dumped its recent level onto ``fb_dn`` as on
   the sink side, and lifted the bus from 0.280 to 0.298 V, so MP sagged to
   1.8 mA. The source hold now has its own follower. Then the latch fell in
   one time step just as the minimum-hold timer's ``late`` crossed its
   buffer's threshold, with ``reset`` low at every time point, and it held
   with a 2 ns step limit, so the flip was numerical. Two devices (XYS, XYF)
   now pull ``late`` fully to ``vss`` once the timer has run out while the
   path is fired, and the path holds until the rail returns.

MP's well weakly tied in operation (slow_cold, code 15)
   With the rail at 0.70 V and vdd at 1.08 V, the well switch's vdd device has
   under 0.4 V of gate drive, so the well of a 10 mA device hangs on megohms
   (review finding W1, estimated). A hard tie from vdd, gated by an inverter
   supplied from the well with ``release`` at its input, held the well, but
   the held-rail start-up run at slow_cold then took over 5 minutes instead
   of 31 s, so it was not kept and the finding stays open.

Window and code sweeps stopping once the holds had followers
   With each hold switched to its follower whenever its path was disarmed,
   the recent-level node moved by the follower's offset as the other side's
   activity flag switched in a DC sweep, and 21 of 180 window runs and the
   codes sweep at tt stopped at such a point (whole sign-off run). Each hold
   now ties the node to the bus itself while disarmed, as before, and to the
   follower only while fired, which no DC sweep reaches. All 30 window
   samples at tt, code 15, which had lost 9, then completed.

Window and step sweeps that stop at their first point (fast_hot and slow_cold, code 15)
   Five window runs and the step-up run at slow_cold, code 15, stopped in
   the edge sweep, one of them at its first point (fast_hot, code 15,
   sample 10, run again outside signoff with the debug build). The sweep's
   first point starts a plain Newton iteration from zero, and in its second
   iteration a stack node of ``xffp.xl.xyb`` jumped from 0.72 V to 6e7 V, then
   every node went NaN. The gmin and source stepping that follow start from
   zero again but still failed, while a separate ``op`` at the same point
   converged through gmin stepping. Node damping is the difference, because
   ngspice applies it only in operating points and transient operating
   points, never in a DC sweep, and the kit's PSP model limits no Newton
   step. The Sparse solver, four ``optran`` settings with supply ramps of 5
   to 30 us, more gmin steps and a larger ``itl1`` left the failures in
   place. Nodesets could only reach the first point, and four of the five
   window runs stop later in the sweep. The edge sweeps now start at the set
   point (two entries below), where the first point has a single solution,
   but a sweep still has no damping.

Drawn core's wiring as coupling capacitors (window, tt)
   With the 1620 coupling capacitors of the drawn core's extraction written
   onto the schematic's nets, the window run's transient operating point at
   tt no longer converged and the run took over 14 minutes instead of 20 s.
   Grounded caps alone ran in 13 s, and each quarter of the coupling caps
   alone gave another result, so the capacitors changed the solver's
   pivoting, not the circuit's operating point, which they cannot move. The
   wiring is now written as one capacitor to ``vss`` a net, each coupling
   capacitor counted in full on both of its nets. The extracted core itself
   (1046 devices, each finger apart, and 3545 capacitors) took 11 minutes for
   one window run at tt and stopped at its first point.

Edge sweep stopped inside the window (step-up, slow_cold, code 15)
   The edge sweep ran up from the bottom of its grid, so the source loop
   turned off on the way. One point past the source edge (``vsw`` = -33, the
   rail 26 mV below Vset) the plain Newton iteration from the previous point
   found no solution in 400 iterations, although no node moved by more than
   3 V. There the amplifier's cascode cuts off and leaves the drive's diode
   node to its 10 nA bleed. The gmin and source stepping that followed began
   from zero without node damping, the stack nodes of the arming gates
   (``XAS``, ``XAN``) ran to 1e8 V and the point ended in NaN. The bottom of
   the grid is also a poor start, because the source path's latch can hold
   its fired state there. The sweep now starts at the set point, where both
   latches have exactly one DC state, and runs down to -83 and then up from
   1 to 83, so that each loop only turns on along its sweep. The step-up run
   at slow_cold, code 15, then completes with the same source edge as the
   partial sweep before (-42.808) and reads 49.4 mV of undershoot, but two
   firings for each step. The burst and step-up runs at tt gave the same
   figures as before, and the window run at tt the same but for Vup, 10 nV
   apart.

Detector run stopped at a timer snap (detect, slow_cold, planted fault)
   With the swapped detector the forced rail sits still after its rising
   step, and the time step grew to 35 ns. At 11.3 us the sink path's
   minimum-hold timer ran out, and its snap and the latch flipped within one
   step. The debug build showed the first large Newton steps in the
   logic's own cells (``late_b``'s buffer, then ``young``, ``hold`` and
   ``reset``), which reached 150 V within 20 iterations. The shorter retry
   started from that iterate, not from the last accepted point, and went
   NaN. The detect bench now limits the step to 10 ns. The patched run at
   slow_cold then completes and counts one missed firing, and the unpatched
   runs at tt and fast_hot give the same counts as before.

Burst stopped at 17.1 us (slow_cold)
   The sink path fired at 15.7 us, after the second burst had ended, and its
   minimum-hold timer ran for 1.16 us at slow_cold instead of about 0.7 us.
   While it ran, ``fire_snk`` kept the source side disarmed and MP's gate
   clamped, although MN carried under 10 uA from 16.2 us, and the rail fell
   through the whole window to 0.47 V before the source loop took over at
   16.9 us. At 17.15 us the source path's fall detector tripped, its
   latch and kick flipped within a 20 ns step, and the run stopped in the
   same way as the detector run above (first large steps in the set gate
   ``XS`` of ``xffp.xl``). With a 10 ns step limit the run completes at
   87.1 mV, 5.46 uA and 149.3 ns, and moves the figures at tt only from
   58.41 to 58.44 mV, 5.63 to 5.62 uA and 180.1 to 179.8 ns, so the burst
   bench now limits its step to 10 ns. With the firing flags taken out of the
   arming gates (``XAS``, ``XAN``) the run also completes, at 61.7 mV, but
   with 10.6 uA of overlap and 837 ns of conduction inside the window, so
   each side still stays disarmed while the other path is fired. A shorter
   minimum hold at slow_cold is the likely cure.

Burst profile with the drawn core's wiring (burst, tt)
   With the drawn core's wiring on the schematic's nets, one grounded
   capacitor a net (9.4 pF over 186 nets, against 160 fF of estimated loads
   before), the rail rose to 0.99 V after the first load release and fell
   to 0.25 V at the next step, an excursion of 463 mV at tt and 864 mV at
   fast_hot, against 57.1 mV with the same netlists and no wiring. Taken in
   groups, the wiring of the buses and the reference alone (fb_dn, fb_up,
   vref, vref_f, 0.9 pF) gave 65.0 mV, that of the feed-forward blocks alone
   450 mV and that of the gate drives alone (gp, gn, the buffers' outputs
   and the drives' inner nets) 342 mV. So the feed-forward sequence fails on
   either group's capacitance, which the estimated loads had left out. Not
   mended. The drawn wiring also shows 67 fF between fb_dn and vref_f and
   46 fF between fb_dn and the source detector's recent level, which a
   grounded capacitor cannot model and which would move both with the bus.

Sequencing with the drawn wiring
--------------------------------

Each entry below comes from runs of the schematic netlists with the drawn
core's wiring on their nets, at the corner and code given.

Decision nets slewed by nanoamps (burst, tt)
   The 463 mV above came from three nodes that a sequencing decision reads,
   each driven by tens of nA through 56 to 127 fF of wiring: the replica's
   release sense (``low_sense``), and the two activity flags' sense nodes.
   The source path stayed fired 1.5 us after the load released, the sink
   path stayed disarmed meanwhile, and its recent level, tied to the bus
   while disarmed, left its detector nothing to see once it was armed. The
   replica's buffer now sits beside the replica, so the long wire is driven
   by a gate (``low_sense`` is 3.7 fF in the new extraction). Each flag is a
   1:20 replica of its device against 1 uA, with its inverter beside it
   (5.4 and 5.9 fF). A path armed with its bus already past its window
   comparator's trip now fires on the level for about 0.1 us, the window
   comparator's inside state resets the latch, and each side's own loop is
   switched off for about 80 ns when its window comparator returns inside.
   With the estimated wiring of the new nets the burst read 97.0 mV at tt,
   and with the redrawn core's wiring 89.4 mV (tt), 91.3 mV (slow_cold) and
   90.4 mV (fast_hot).

Edge sweeps failing at their first point with hysteresis (window, tt, code 8; step runs, code 15)
   Once the comparators had hysteresis, the first operating point of the
   edge sweeps failed in gmin stepping, source stepping and the transient
   fallback, while an ``op`` at the same point converged in 5 s. Three causes
   were found in turn. The hysteresis finger's switch was driven from the
   comparator's gain stage, and moving it behind the output inverter let the
   code 8 point converge. The arming one-shot was wired as arm AND the
   delayed arm, so it was high at every DC point and fired the path at any
   operating point the stepping passed through. It is now arm AND NOT the
   delayed arm. Then the finger, switched at its source, left that node
   floating while off, and the code 15 points still failed. The finger's
   current is now steered to vss while off, and the points converged in 11
   to 19 s. After the redrawn core's wiring and a stronger gain-stage pull-up
   the code 15 points failed again (step-up at fast_hot, step-down at tt,
   slow_cold and fast_hot). With the node shunt at 10 pS instead of 1 pS
   the same points converged, so the sign-off now uses 10 pS. Sparse without
   ``noopiter`` also converged at one of them. Neither the KLU nor the
   Sparse solver alone, ``optran`` settings, a larger ``itl1`` or more gmin
   steps did.

Hysteresis read low from the regulator's DC sweeps (window, tt)
   Two attempts measured each window comparator's trip less its release
   from DC sweeps of the whole regulator, one sweeping back from beyond the
   trip inside the window bench and one in a bench of its own. At code 0
   both read 9.5 to 13.3 mV. At code 15 the window bench's sweeps read 8.8
   and 3.1 mV, because where a device's loop turns on or off the next sweep
   point can land the comparator in its other state, while a slow transient
   ramp of the same circuit read about 12.6 and 13 mV. The separate bench
   took 85 s a run and could not start with a path tripped at code 8. The
   rows are therefore measured on the window comparator alone, in a block
   bench with a slow transient ramp out and back.

Comparators of 60 to 110 ns at a hand-over (step from the sink edge, tt, code 8)
   A 0 to 5 mA step from the rail held on its sink edge took the rail
   96.4 mV below Vdown, as the load's return at 35.1 us did in the burst
   (99.6 mV, estimated wiring of the new nets). The sink's window
   comparator released 120 ns after its bus had crossed the release point,
   the sink flag fell 58 ns after MN had stopped (82 fF of wiring on its
   sense node), and the source path's detector and window comparator took
   another 110 and 35 ns. The gain stage's pull-up was one bias unit
   against the inverter's input and 17 fF of wiring. It is now four units,
   which draw nothing in the idle state, and with the flags' sense nodes
   local the same step reached 81.8 mV below Vdown (scratch runs). Doubling
   the comparator tails gained another 10 mV but costs 2 uA in the dead
   zone, so it was not taken.

Hand-over from a source hold (step-down from a hold, tt and fast_hot, code 0)
   With MP holding 0.5 mA of the lagging buck's deficit by the linear loop
   alone, a 5 to 0 mA step took the rail 110.0 mV above Vup at tt, code 0,
   and 107.5 mV at fast_hot, code 0 (83.9 and 88.1 mV at code 15). At that
   hold the source's window comparator need not have tripped, so its
   return inside gives no switch-off pulse, and MP is turned off only by its
   own slow gate nodes while the sink side stays disarmed (review finding
   K6). First attempt, not mended: the step-down bench reports this case
   as its own rows (hand_over_overshoot and fires_hand_over), and the
   specification's overshoot row stays the worse of the two edges. A switch
   -off keyed to the device's own flag and an inside comparator without
   memory is the next attempt.

Conduction inside the window at slow_cold (burst, slow_cold, code 8)
   After the third burst's load returns at 16 us, the kick lifts the rail
   to 0.548 V, and the buffer then holds MP at 1.49 mA for 0.9 us with the
   rail 5 to 16 mV inside the measured Vdown (0.532 V) while the bus reads
   6 mV past vref. So the bus sits about 14 mV (rail) off its DC relation to
   the rail during the hold, and the row for conduction inside the window
   reads 880 ns against 300 ns. Earlier in this work, before the latch held
   through a kick rebound, the same burst read 176 ns with the rail held
   13 mV below Vdown at that point. Not separated by a run yet. First
   attempt, not mended.

Buffer loop below 45 degrees at 0.1 and 0.3 mA (buffer loop bench, every corner)
   With the buffer's tail held on, the loop of buffer and linear amplifier
   together has 15 to 45 degrees at 0.1 and 0.3 mA at 17 of the 58 points
   that give a figure, the worst 15.1 degrees (tt, code 0, 0.3 mA, source
   side), and 61 to 117 degrees at 2 mA and above (runs of the bench on the
   circuits of commit 3eab31b). At slow_cold, code 15, MP cannot reach 10 mA
   with the buffer alone, so that point gives no figure. This is review
   finding H2: the buffer's transconductance is fixed while its mirror's
   poles fall with the current. First attempt, not mended: a tail that
   follows the replica is the fix the plan names.

Doubled wiring (burst, tt, code 8, every wiring capacitance doubled)
   The sequence holds, but the excursion is 120.6 mV against 89.3 mV with
   the wiring as drawn (crossings document). Not mended.

Step-down run starting with the source path fired (step-down, slow_cold, code 15)
   After the ``vref_ok`` comparator changed, the operating point of the run
   that starts on the source edge found the source latch in its fired
   state, which is also a DC solution. The path released 1.4 us later,
   before the load edge, but the bench counts two firings (CI run of commit
   60add33). A nodeset of 0 V on both fire nodes gave that run one firing
   and 67.1 mV, but in the next CI run (commit 26980fe) it stopped the
   operating points of two other step runs and of 7 more window runs, so it
   was taken out. Not mended, and listed as unmet.

Readout burst at code 0 (burst, codes 0 and 15, and the extracted core, slow_cold, code 0)
   When the load returns at 35.1 us while the sink still holds the lagging
   buck's surplus, the source path fires about 230 ns after the rail
   crosses Vdown. Until the source side arms, its hold ties the 2 pF recent
   level straight onto ``fb_dn``, so the bus follows only about a quarter
   of the rail's fall. The window comparator, whose first stage then sits
   43 mV on the inside, answers about 90 ns after the bus reaches its trip.
   The burst reads 99.1 mV at tt and 104.2 mV at slow_cold, code 0
   (crossing rows, schematic with the drawn wiring), and 115.3 mV at
   slow_cold, code 0, on the extracted core of the committed layout (its
   bench mended as in the entry below).
   Three attempts, none kept:

   1. The disarmed side's recent level held at the follower of the bus
      instead of the bus: 86.5 and 90.0 mV at the 35.1 us edge (tt and
      slow_cold, code 0, profile runs to 37.5 us), but the second burst's
      edge rose from 65.8 to 72.7 mV at tt, and the first operating point
      of the edge sweeps failed at fast_hot, code 15.
   2. As 1, with six bias units more in each window comparator's tail while
      its detector is high or its side has just armed: 69.4 mV at tt and
      72.0 mV at slow_cold, code 0, and 62.6 mV at tt, code 15 (burst
      bench). The first operating point of the edge sweeps failed at
      fast_hot, code 0, and slow_cold, code 15, and in 3 of the 9 corner
      and code cases of a first-point check. On the extracted core the idle
      bench read 12.9 uA: without the hold's 2 pF on ``fb_up``, the edge of
      ``arm_snk`` on the trunk beside it (36 fF) kicked the bus 115 mV at
      release and fired the sink path.
   3. The same boost keyed from the detector alone (the first operating
      point failed in 1 of the 2 cases tried), from a 0.5 us one-shot after
      arming (2 of 2), through a capacitor (6 of 9), or with legs of 2 to 8
      bias units and switches of 0.5 to 2 um (3 to 5 of 9, both halves of
      the sweep). For attempt 2 a plain operating point converged in all 9
      cases, where the DC sweep's first point failed in 3, and more gmin steps,
      other iteration limits, a 20 or 50 pS shunt, transient
      operating-point settings and nodesets on the buses did not change
      that. The hold alone failed 1 and the boost legs tied off 2 of the 9,
      against none for the circuit as it was.

   Kept from attempt 2: each divider tap's trunk now runs between static
   trunks, 2 um from each. That takes the 36 fF to ``arm_snk`` off
   ``fb_up``, cuts ``fb_dn`` to ``vref_f`` from 81 to 53 fF and the taps'
   wiring from 303 and 234 fF to 276 and 231 fF (extractions before and
   after). Between static trunks at the usual 0.6 um, the taps carried 321
   and 287 fF, and the burst at tt, code 0, read 101.7 mV. The entry on the
   hand-overs below holds the fourth attempt.

Step soon after enable (step from the idle rail, one-off runs, slow_cold, code 0)
   Each path arms at ``release`` while the buses still settle, and its
   detector's recent level (14 Mohm and 2 pF) then follows its bus. At
   slow_cold, code 0, ``release`` rose 3.2 us after enable with ``fb_dn`` at
   0.235 V of its final 0.3185 V, and the recent level closed the gap with a
   time constant of about 55 us. A 0 to 5 mA step from the idle rail 20 us
   after enable found the source detector's recent level 61 mV below
   ``fb_dn``, fired 390 ns after the step began and read 115.4 mV below
   Vdown, against 100 mV (103.6 mV at 40 us, 88.8 mV at 60 us, 80.7 mV at
   90 us). The specification sets no
   time after enable. Not mended: the Results section of snipe-rail states
   that the step and burst figures hold once the recent levels have settled.

Wiring counted twice on the extracted core (burst on the extracted core, slow_cold, code 0)
   The extracted-core burst bench includes the top level, whose wiring file
   adds each net's drawn wiring as a capacitor, and the sign-off maps those
   capacitors onto the extracted nets, which carry the same wiring already.
   Its one run read 144.1 mV on a layout before the current one. Mended: the
   bench sets the wiring scale to 0. On the committed layout the mended
   bench reads 115.3 mV at slow_cold, code 0.

Hand-overs with the bus held back (burst, codes 0, 8 and 15, both edges)
   At a hand-over the disarmed side's hold ties its 2 pF recent level
   straight onto its divider tap, and the divider's speed-up capacitors,
   1 pF each, were sized on the divider's testbench for 0.3 pF of load,
   where the core puts an estimated 0.55 pF of gates and drawn wiring on
   each tap. So each bus lags the rail through the hand-over, and each
   window comparator answers late, on both sides: at code 0 the burst
   reads 98.5 mV below Vdown at 35.5 us and 99.1 mV above Vup at 20.5 us at
   tt, and 104.2 and 103.4 mV at slow_cold (runs of the burst bench,
   schematic with the drawn wiring). Fourth attempt, not kept:

   a. A resistor in each hold's tie and larger speed-up capacitors.
      Scratch runs at tt, code 0: a 1 Mohm tie alone gave 87.9 mV, with
      0.5 and 2 Mohm within 0.5 mV of it; 2.1 pF of speed-up capacitance
      alone 81.6 mV, and both 70.7 to 70.9 mV. With 2.1 pF the sink's
      buffer held MN at up to 5.9 mA for 510 ns with the rail back inside
      the window at tt, code 15; 1.4 pF gave 80.8 mV at code 0 and 156 ns
      at code 15, 1.7 pF 76.0 mV and 237 ns. A tie through 1 Mohm before
      release too left the recent levels 110 mV behind the buses at
      release, and the sink's rise detector, held high by that gap, fell
      only 97 us after enable, so the idle current at tt, code 0, was
      still moving at 100 us; with a direct tie before release it fell
      after 85 us through 1 Mohm and 65 us through 0.25 Mohm. That version
      (0.25 Mohm after release, direct before, 1.6 pF, drawn core DRC and
      LVS clean) read 79.1, 81.2 and 77.7 mV at tt, slow_cold and fast_hot,
      code 0, but the first point of the burst's edge sweep failed at tt,
      code 8, in the sign-off's bench, and the source loop's phase margin
      at tt, code 0, 0.1 mA, fell from 54.1 to 50.1 degrees. The same first
      point also failed with the committed hold and that layout's wiring
      file in the crossings configuration, so the failure follows small
      changes of the netlist rather than the tie itself (not separated
      further). On the extracted core two runs of it stopped at the first
      time steps of their first ramp (tt, code 8, and slow_cold, code 0).
   b. The 1.6 pF capacitors alone, with the hold and layout as committed.
      The burst read 75.2, 77.5 and 75.8 mV at code 8, 87.9, 92.6 and
      84.4 mV at code 0 and 66.1 to 68.7 mV at code 15 (tt, slow_cold,
      fast_hot), 85.9 to 99.0 mV at slow_hot, and 102.7 mV with the wiring
      doubled, and in the whole sign-off the hand-over overshoot met its
      row (68.4 to 96.7 mV). Every row met before stayed met but one: the
      conduction inside the window at tt, code 8, rose from 165 to 425 ns
      against 300 ns, so the capacitors went back to 1 pF.

Extracted-core runs without the sign-off's node shunt (burst on the extracted core, tt, code 8)
   Each drawn recent-level resistor is a string of 100 rhigh segments, and
   by estimate the sign-off's 10 pS from every node pulls the detectors'
   levels a few millivolts below their buses. Without the shunt the first
   time point of the first ramp failed, and with 1 pS a node its operating
   point failed. The configuration keeps the sign-off's options.
