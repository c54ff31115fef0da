# snipe-rail

snipe-rail is a transient-assist linear regulator in IHP SG13G2 for the column-readout rail of an image sensor. It sits beside the rail's buck converter and stays off while the rail is inside a window of ±25 mV around a coded set point (0.40 to 0.70 V in 20 mV steps). When a readout burst pulls the rail below the window, a PMOS sources current from the supply; when the rail rises above it, an NMOS sinks current to ground. Each device has its own linear loop, and a feed-forward path slews each output gate with switched current when the rail moves faster than that loop can follow. The regulator then carries the step until the buck has caught up.

```
 out ──┬─────────────────────────────────────────────────────┬── out
       │ ldo_dac: 36-tap rhigh string, two one-hot muxes     │ ldo_core
       ├── fb_dn ──> ea ──> drive_src ──> gp ──> MP (vddp to out)
       │                        ^ ffwd_src: fall + window comparators, 5 uA leg
       └── fb_up ──> ea ──> drive_snk ──> gn ──> MN (out to vssp)
                                ^ ffwd_snk: rise + window comparators, 7 uA leg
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
| `vref` | analog input | 0.30 V reference, decoupled and filtered inside |
| `en` | digital input | enable, active high |
| `code0` to `code3` | digital inputs | set point, Vset = 0.40 V + code x 20 mV |

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command, ngspice, Yosys, Python 3 with NumPy (and pytest for the tests, Matplotlib for the plot) and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

Run the main job, the readout-burst profile at tt and code 8, with a plot of the rail and both device currents in `build/burst_tt.png`:

```
make demo
```

Run the tests (regenerate the netlists, the measurement tests, the whole sign-off, then the open items):

```
make check
```

While working, run one bench at one corner with `make BENCH CORNER=tt` (for example `make step_up CORNER=slow_cold`), and a block testbench with `make blocks CORNER=tt`.

## Layout of the sources

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file; `ldo.sp` is the top level that every bench includes |
| `rtl/ldo_ctrl.sv` | control logic; `tools/ctrl_netlist.sh` synthesises it to `spice/ldo_ctrl.sp` |
| `tools/gen_dac.py` | writes the divider netlist `spice/dac.sp` |
| `benches/` | sign-off benches and `measure.py`, which turns their tables into figures |
| `benches/blocks/` | block testbenches, run with `benches/blocks/run.sh BENCH CORNER` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | measurement tests, and the burst profile under `tests/cases/` |
| `doc/` | design review table and design failures |
