# snipe-rail

snipe-rail is a transient-assist linear regulator in IHP SG13G2 for the column-readout rail of an image sensor. It sits beside the rail's buck converter and stays off while the rail is inside a window of ±25 mV around a coded set point (0.40 to 0.70 V in 20 mV steps). When a readout burst pulls the rail below the window, a PMOS sources current from the supply; when the rail rises above it, an NMOS sinks current to ground. Each device has its own linear loop, an OTA whose output current is mirrored to the device at a design ratio of about 1:2400 (source) and 1:2000 (sink). When the rail moves faster than that loop can follow, a feed-forward path fires once: a one-shot kick slews the gate to about 5 mA within 40 ns, and a switched buffer on the same divider tap then adds current in proportion to the rail's error until the buck has caught up. The path releases once the buffer's own current, read by a replica, has fallen to about 0.1 mA at the device, or once the rail is back inside its window comparator's release point, a few mV inside the edge. At that release the side's own loop is switched off for about 80 ns, so that its device stops within tens of ns. Each side is disarmed only while the other side's device carries more than about 20 uA, read by a replica of that device, and a side armed with its bus already past its window comparator's trip fires at once. Every comparator that feeds the logic has hysteresis, and every node that a sequencing decision reads is driven by a gate placed beside its source, so the drawn wiring cannot slow the sequence. While a path is fired, its detector's recent level is held by a follower of the bus, so that a release cannot fire the detector. While it is disarmed, the level is tied to the bus itself, so that its 2 pF then loads the divider tap. MP sits in a well of its own, switched to the higher of the supply and the rail, so that a rail held up by the buck cannot feed a supply that is still ramping. Both paths and both gates stay off until `en` is high, the bias reference has started and `vref` lies above 10/48 of `vdd` (0.225 to 0.275 V over the supply range), which a resistor divider sets independently of the transistor corner and temperature.

```
 out ──┬─────────────────────────────────────────────────────────┬── out
       │ ldo_dac: 36-tap rhigh string, two one-hot muxes         │ ldo_core
       ├── fb_dn ──> ea ──> drive_src ──> gp ──> MP (vddp to out)
       │                      ^ ffwd_src: detector, window comparator, latch,
       │                        kick, preamplified buffer, replica release
       └── fb_up ──> ea ──> drive_snk (fold) ──> gn ──> MN (out to vssp)
                              ^ ffwd_snk: the same, folded into gn
       each side's activity clamps the other side's gate off
 code, en ──> ldo_ctrl ──> sel, sel_b, en_core, release
 bias ──> vbp, vbn; bias_ok, vref_ok ──> ldo_ctrl
```

## Pins

| Pin | Type | Function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V |
| `vddp` | supply | source of MP, joined to `vdd` outside the IP |
| `vss` | ground | substrate and return |
| `vssp` | ground | source of MN, joined to `vss` outside the IP |
| `out` | analog | the rail, with the buck and the 10 nF rail capacitor outside the IP |
| `vref` | analog input | 0.30 V reference, decoupled and filtered inside. The bias block pulls it down with 33.5 nA at tt (30.6 to 37.5 nA over the three corners, one-off runs below), and every figure is for a 10 kohm source: a larger source lowers `vref`, and with it every window edge and the margin of `vref_ok` |
| `en` | digital input | enable, active high |
| `code0` to `code3` | digital inputs | set point, Vset = 0.40 V + code x 20 mV |

## Results

All figures below are for the schematic netlists (`ldo_core`, `ldo_dac`, `ldo_ctrl`), with the drawn core's wiring on the schematic's nets as one grounded capacitor a net (see Layout below). They come from the clean-clone CI run of commit 71ad9b6, whose circuits, drawn wiring and benches are those committed, in which `signoff/ldo.toml` ended SIGNOFF OPEN. The codes 0 and 15 of the burst come from the crossing rows named below. No figure in the corner columns comes from the extracted core or from the model, which is not built. Every window figure is the mean plus or minus three sigma of the mismatch samples that completed. A row that is not met, or that a run cannot measure, is listed in `signoff/pending` with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Met | Bench, codes |
|---|---|---|---|---|---|---|
| Quiescent current | at most 12 uA (stretch 8) | 7.43 uA (7.64 at code 15) | not required | not required | yes (stretch yes) | `iq`, codes 0 and 15 |
| Undershoot below Vdown, 0 to 5 mA | at most 100 mV (stretch 60) | 59.6 to 65.1 mV over the three corners and both codes, for a step that starts with the rail settled on its source edge and MP carrying 10 uA. With the rail idle inside the window the same step gives more: 68.3 to 81.3 mV (one-off runs below) | | | yes (stretch no) | `step_up`, codes 0 and 15 |
| Overshoot above Vup, 5 to 0 mA | at most 100 mV | 69.2 to 93.5 mV over the three corners and both codes | | | yes | `step_down`, codes 0 and 15 |
| Phase margin, 0.1 to 2 mA | at least 50 degrees | 54.1 degrees or more | 72.6 degrees or more | 61.2 degrees or more, 3 points give no value | no | `loop`, codes 0 and 15 |
| Vdown error | within 20 mV | -9.2 to 6.9 mV | -11.2 to 4.3 mV | -5.6 to 9.8 mV | no, 27 of 180 runs give no value | `window`, codes 0 and 15 |
| Vup error | within 20 mV | -6.2 to 8.6 mV | -3.2 to 11.5 mV | -10.7 to 6.8 mV | no, as above | `window`, codes 0 and 15 |
| Code steps | 15 to 25 mV | no value, the sweep stops at one code | not required | not required | no | `codes`, all 16 codes |
| Burst excursion outside the window | at most 100 mV | 89.6 mV at code 8, 99.1 mV at code 0 | 91.6 mV at code 8, 104.2 mV at code 0 | 90.5 mV at code 8, 96.5 mV at code 0 | no: missed on the schematic with the drawn wiring at code 0 at slow_cold (104.2 mV) and at codes 0 and 8 at slow_hot (112.2 and 100.2 mV), and on the extracted core at code 0 at tt and slow_cold (115.3 mV at slow_cold) and at code 8 at tt, slow_cold and slow_hot (below) | `burst`, code 8; codes 0 and 15 from the crossing rows |
| Overlap of the two devices | at most 10 uA | 3.32 uA | 1.88 uA | 4.92 uA | yes | `burst`, code 8 |
| Start-up to bias within 10 percent | at most 50 us | 11.3 to 14.3 us over the three corners. The step and burst figures are for a regulator whose detectors' recent levels have settled, as in their benches, which start from an operating point with `en` high; that takes several of their time constants after enable (28 us nominal, about 55 us at slow_cold), and a step 20 us after enable fails the undershoot limit at slow_cold, code 0 (below) | | | yes | `startup`, code 8 |

Of the project's own rows, the rebound after each step, the reverse current into a ramping supply (at most 1.55 uA), the sink current with `vref` at 0.20 V, one firing per load edge for the 0 to 5 mA and 0 to 1 mA steps, one firing at the hand-over from a source hold, both rows of the detector-direction bench, and the hysteresis of both window comparators (9.97 mV or more at 3 sigma, `hysteresis` block bench) are met at every corner. The planted swapped detector is caught at every corner. Not met: conduction inside the window over the burst at slow_cold (885 ns against 300 ns), the hand-over from a 0.5 mA source hold (up to 113.0 mV above Vup), one firing per 5 to 0 mA step at slow_cold, code 15 (the run from the source edge starts with the source latch fired in its operating point and counts two), the buffer loop's phase margin at 0.1 and 0.3 mA (down to 13.8 degrees, `buffer_loop`), the hold ripple rows, and every row of a bench whose DC sweep stops where a flag changes state.

The idle-rail steps, the readiness after enable and the current into `vref` come from one-off runs, not kept in the repository and not run by CI: the `step_up` deck of a `signoff sim` run at each corner and code, changed so that `en` rises at 2 us with the rail forced at the set point, the force fades 5 us before the 0 to 5 mA step, and no standing draw is added. Each undershoot is taken below the Vdown of the same run's edge sweep, on the schematic with the drawn wiring. With the step 150 us after enable, the idle rail reads 78.8 mV at tt, 81.3 mV at slow_cold and 77.0 mV at fast_hot at code 0, and 68.3, 68.5 and 70.1 mV at code 15. Each path arms at `release` while the buses still settle, and each detector's recent level (14 Mohm and 2 pF) then follows its bus, so a step that comes before it has settled needs more bus to fire. At slow_cold, code 0, `release` rose 3.2 us after enable, with `fb_dn` at 0.235 V of its final 0.3185 V, and the source detector's recent level then closed the gap with a time constant of about 55 us. At slow_cold, code 0, the step reads 115.4 mV 20 us after enable, 103.6 mV at 40 us, 88.8 mV at 60 us and 80.7 mV at 90 us, against the 100 mV limit; at 20 us the source detector's recent level sat 61 mV below `fb_dn` when the step began (5.9 mV at 150 us), and the path fired 390 ns after it (250 ns at 150 us). At tt, code 0, the step 20 us after enable reads 93.5 mV. The current into `vref` is read at the step through the bench's 10 kohm.

![Rail and device currents over the burst profile, tt, code 8](doc/burst_tt.png)

The plot above is the `burst` bench at tt, code 8, from a `signoff sim` run before the edge grid went from 0.5 mV to 1 mV and before the `vref_ok` divider was added (89.3 mV against 89.6 mV in the CI run of the circuits as committed), drawn by `tools/plot_burst.py`, with the drawn wiring. The kick of each firing shows as the spike of MP or MN at each load edge, and the proportional hold follows it. The largest excursion comes when the load returns at 35.1 us while the sink side still holds the lagging buck's surplus, so the rail crosses the whole window before the source path may fire. The design failures and the design review under `doc/` describe the open items.

The burst misses the 100 mV limit on the schematic with the drawn wiring at code 0 at slow_cold and at codes 0 and 8 at slow_hot (ss, 1.08 V, 85 C), and on the extracted core at code 0 at tt and slow_cold and at code 8 at tt, slow_cold and slow_hot. Its worst edges are the hand-overs, where the load returns at 35.1 us while the sink holds the lagging buck's surplus, or drops at 20.0 us while the source holds its deficit. Until a side arms, its hold ties the 2 pF recent level straight onto its divider tap, and the divider's 1 pF speed-up capacitors meet an estimated 0.55 pF of gates and drawn wiring on each tap, so the bus lags the rail and the window comparator answers late. On the schematic with the drawn wiring the burst reads 99.1 mV at tt, 104.2 mV at slow_cold and 96.5 mV at fast_hot at code 0, 81.1, 81.1 and 84.5 mV at code 15, and 112.2, 100.2 and 91.4 mV at slow_hot at codes 0, 8 and 15 (`signoff sim crossings/crossings.toml burst --corner C --at code=K`; the crossings document under `doc/` has the table). On the extracted core of the committed layout it reads 115.3 mV below Vdown and 108.1 mV above Vup at slow_cold, code 0 (`signoff sim crossings/drawn.toml burst_drawn --corner slow_cold --at code=0`, about 4 hours). Its misses at tt, code 0, and at code 8 come from runs that start the same profile 150 us after enable on the same extracted netlist, without the node shunt; they have no figure from the project's own configuration, and neither have its other rows. An earlier extracted figure, 144.1 mV, came from a bench that counted the drawn wiring twice and is withdrawn. Four attempts at the cause were made and none was kept: three stopped the first operating point of an edge sweep at some corner and code, and the fourth, a resistor in each hold's tie with 1.6 pF speed-up capacitors, did so at tt, code 8, while the larger capacitors alone raised the conduction inside the window at tt, code 8, from 165 to 425 ns against 300 ns. The design failures under `doc/` record them, and `signoff/pending` lists the row.

## Layout

The core `ldo_core` is drawn by `layout/ldo_core.py` with klayout.db and the kit's PCells, and `make layout` writes `build/layout/ldo_core.gds`. Each subcircuit is its own cell, a stack of device rows with a wiring channel above, between and below them. The input pairs of the error amplifiers, the comparators and the feed-forward buffers are common-centroid with dummies, and the long ones carry well ties between their units. Their load mirrors and the drives' diodes and mirrors are interdigitated, the stacked diode and mirror of each drive as two matched groups. These matched devices are drawn as units, each a share of its netlist device's width and fingers. The error amplifier's output cascode sits in an n-well of its own, because its bulk is its source. MP and MN are one 80-finger and one 40-finger PCell, each with a tie bar along its fingers and source and drain buses of Metal3 to Metal5 over their whole length. The comparators (two cells, the detector and the window comparator, which differ only in their hysteresis finger), the latch and one-shots (`ffwd_logic`), the buffer (`ffwd_buf`) and the hold (`ffwd_hold`) of each feed-forward path are placed as their own cells beside the path's remaining devices. The replica's buffer and each activity flag's gate sit beside the devices that drive them, so that only gates drive the long wires. The blocks stand in two columns, and their ports meet on Metal4 trunks between the columns. Each divider tap's trunk lies between static ones, `fb_dn` between `vdd` and `vss` and `fb_up` between `vss` and `vbp`, 2 um from each, so that no switching trunk runs beside a bus. The left column reaches its trunks on Metal3 and the right column on Metal5, so that joints at the same height never touch. The core's ports and the probed nets `fire_src`, `fire_snk`, `gp` and `gn` are labelled on the trunks, and `out`, `vddp` and `vssp` on the output buses.

![Layout of ldo_core](doc/ldo_core.png)

The sign-off of the regulator still simulates the core's schematic, because the extracted core is too slow for it (see `signoff/pending`). To carry the drawn wiring all the same, `make wiring` extracts the core and writes each schematic net's wiring capacitance, 11.9 pF over 238 nets, as one capacitor to `vss` in `spice/core_wiring.sp`, which the top level and the loop bench include. A coupling capacitor is counted in full on both of its nets. Each capacitor is scaled by the parameter `wiring` (1 in the sign-off, 2 in the doubled-wiring crossing). `make check` regenerates the file and fails if it differs from the committed one.

The nets that the sequence and the gate poles depend on carry this wiring in the drawn core (from `make wiring` on the core as committed):

| Net | Wiring |
|---|---|
| `gp`, `gn` | 156.4 fF, 147.3 fF |
| replica sense nodes (`low_sense`), before their buffers | 3.7 fF each |
| activity flags' sense nodes, before their gates | 5.4 fF and 5.9 fF |
| `low` of each path, driven by a buffer | 101.4 fF and 77.3 fF |
| `src_active`, `snk_active`, driven by gates | 91.5 fF and 74.4 fF |
| `off_src`, `off_snk`, driven by gates | 134.9 fF and 100.6 fF |
| window comparator outputs `below`, `above` | 105.3 fF and 88.4 fF |
| divider taps `fb_dn`, `fb_up` | 276.3 fF and 230.7 fF |

`make core` runs `signoff run signoff/core.toml`, which checks DRC, LVS and extraction of the core and simulates its idle bench (`benches/core_idle.sp`) on the extracted netlist. `make picture` redraws the picture above.

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | 486 devices and 242 nets match against `spice/core.sp` |
| Size | 301.9 um by 832.2 um (251,220 um2) |
| Core idle current, extracted, tt | 7.10 uA from `make core` on the drawn core as committed (own row at most 11.5 uA, the specification's 12 uA less the divider's 0.5 uA budget) |

## Running it

The project needs the `signoff` command, ngspice, Yosys, Python 3 with NumPy and the `klayout` module (and pytest for the tests, Matplotlib for the plot) and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

Run the main job, the readout-burst profile at tt and code 8, with a plot of the rail and both device currents in `build/burst_tt.png`:

```
make demo
```

Run the tests (regenerate the netlists and the layout, the unit tests, the sign-off of every configuration in `signoff/`, the rule script on the drawn core, then the open items). On a clean clone with eight cores `.ci/run` took 51 minutes in the CI run of commit 5eedc2c, of which `signoff/ldo.toml` took 48 (SIGNOFF OPEN) and `signoff/core.toml` 2.3 (SIGNOFF PASS); the run of the results (commit 71ad9b6) took 59.5 minutes while one more simulation shared the machine. That is over the 30 minutes CI must stay within, and it is listed as an open item. `make unit` alone takes about 10 s:

```
make check
```

While working, run one bench at one corner with `make BENCH CORNER=tt` (for example `make step_up CORNER=slow_cold`), and the block testbenches of the bias, the divider and the control logic with `make blocks CORNER=tt`.

Run each block's shortest bench at the three sign-off corners and at the crossings that the specification's ranges allow (about 26 minutes with two jobs, outside CI). The results and the open items are in the crossings document under `doc/`, whose tables the same target renews:

```
make crossings
```

Run the readout-burst profile on the core extracted from the drawn layout, at codes 0, 8 and 15 at tt, slow_cold, fast_hot and slow_hot, each edge judged against its own measured Vdown or Vup, with the edges taken from slow rail ramps (about 4 hours a run, outside CI; the crossings document under `doc/` describes it):

```
make drawn
```

Run the readout-burst profile at tt with every wiring capacitance of the drawn core doubled (about 9 minutes, outside CI). Its result is in the crossings document under `doc/`:

```
make wiring_crossing
```

Measure the kit's latch-up rule LU.b and its wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on the drawn core with the project's own script. It fails until `build/layout/ldo_core.gds` exists:

```
make rules
```

## Layout of the sources

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file; `ldo.sp` is the top level that every bench includes |
| `rtl/ldo_ctrl.sv` | control logic; `tools/ctrl_netlist.sh` synthesises it to `spice/ldo_ctrl.sp` |
| `tools/gen_dac.py` | writes the divider netlist `spice/dac.sp` |
| `layout/ldo_core.py` | draws the core; `tools/layout_png.py` draws its picture |
| `benches/` | sign-off benches and `measure.py`, which turns their tables into figures |
| `benches/blocks/` | block testbenches of the bias, the divider and the control logic |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `crossings/` | configurations of the block testbenches and corner crossings, and of the burst on the extracted core, kept out of CI |
| `layout/rules.py` | the project's own measure of LU.b and the wide-metal spacing rules |
| `tools/crossings_table.py` | writes the crossings tables under `doc/` from a run |
| `tests/` | measurement and rule-script tests, the burst profile under `tests/cases/`, and the planted faults under `tests/faults/` |
| `doc/` | design review table, design failures and corner crossings |
