#!/usr/bin/env python3
"""Bench measurements

Reads the tables that a bench deck wrote with wrdata and prints its figures
as 'name = number'. Any missing or malformed table is an error, so a run
whose data cannot be read prints no figure and exits non-zero.
"""

import math
import os
import sys

import numpy as np

EDGE_A = 10e-6            # net current that marks a window edge
CONDUCT_A = 10e-6         # a device conducts above this
INSIDE_MARGIN_V = 5e-3    # the rail counts as inside the window this far in
READY_BAND = 0.10         # start-up settles within 10 percent
CORE_IDLE_A = 6.0e-6      # design idle current of the core, supply side
CORE_IDLE_BAND = 0.25
ENABLE_TIME_S = 12e-6     # enable edge of the start-up deck
IQ_WINDOW_S = 15e-6       # idle current averaged over the end of the run
LOOP_CURRENT_BAND = 0.05


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata table with vector names in its header."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row")
    if not header or not rows:
        raise MeasureError(f"empty table {path}")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasureError(f"{path}: rows do not match the header {header}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} in table ({', '.join(table)})")


def crossing(x, y, level, falling):
    """First x where y crosses level in the given direction, interpolated."""
    for index in range(len(x) - 1):
        y0, y1 = y[index], y[index + 1]
        if falling and y0 >= level > y1 or not falling and y0 <= level < y1:
            return x[index] + (level - y0) * (x[index + 1] - x[index]) / (y1 - y0)
    return None


def window_edges(rail_v, reg_a):
    """Rail voltages where the regulator sources and sinks 10 uA net."""
    order = np.argsort(rail_v)
    rail_v, reg_a = rail_v[order], reg_a[order]
    vdown = crossing(rail_v, reg_a, EDGE_A, falling=True)
    if vdown is None:
        raise MeasureError("no source edge in the sweep")
    beyond = rail_v > vdown
    vup = crossing(rail_v[beyond], reg_a[beyond], -EDGE_A, falling=True)
    if vup is None:
        raise MeasureError("no sink edge in the sweep")
    return vdown, vup


def edges_from(path):
    table = read_table(path)
    return window_edges(column(table, "rail_v"), column(table, "reg_a"))


def after(table, start):
    time = column(table, "time")
    keep = time >= start
    if not np.any(keep):
        raise MeasureError(f"no samples after {start} s")
    return keep


def undershoot(rail, vdown):
    return vdown - np.min(rail)


def overshoot(rail, vup):
    return np.max(rail) - vup


def excursion(rail, vdown, vup):
    return max(0.0, undershoot(rail, vdown), overshoot(rail, vup))


def overlap(source_a, sink_a):
    return float(np.max(np.minimum(source_a, sink_a)))


def inside_conduction(time, rail, source_a, sink_a, vdown, vup):
    """Longest time a device conducts while the rail is inside the window."""
    inside = (rail > vdown + INSIDE_MARGIN_V) & (rail < vup - INSIDE_MARGIN_V)
    active = inside & ((source_a > CONDUCT_A) | (sink_a > CONDUCT_A))
    longest, start = 0.0, None
    for index, flag in enumerate(active):
        if flag and start is None:
            start = time[index]
        if start is not None and (not flag or index == len(active) - 1):
            longest = max(longest, time[index] - start)
            start = None
    return longest


def settle_time(time, value, start, band):
    """Time from start until value stays within band of its final level."""
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise MeasureError("no samples after the start")
    final = np.mean(value[time >= time[-1] - 5e-6])
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles")
    return time[last + 1] - start, final


def phase_margin(frequency, loop):
    """Phase margin at the first unity crossing of a complex loop gain."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1.0 > magnitude[index + 1]:
            x0, x1 = math.log10(frequency[index]), math.log10(frequency[index + 1])
            y0, y1 = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
            share = (0.0 - y0) / (y1 - y0)
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + crossing_phase, 10 ** (x0 + share * (x1 - x0))
    raise MeasureError("loop gain never crosses unity")


def code_steps(edges_by_code):
    """Smallest and largest step of either edge between adjacent codes."""
    codes = sorted(edges_by_code)
    if codes != list(range(16)):
        raise MeasureError(f"codes found: {codes}")
    steps = []
    for code in codes[1:]:
        for side in (0, 1):
            steps.append(edges_by_code[code][side] - edges_by_code[code - 1][side])
    return min(steps), max(steps)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# Benches

def bench_iq(folder):
    table = read_table(os.path.join(folder, "iq.txt"))
    keep = after(table, column(table, "time")[-1] - IQ_WINDOW_S)
    total = column(table, "supply_a")[keep] + column(table, "rail_a")[keep]
    emit("iq_ua", np.mean(total) * 1e6)


def bench_window(folder):
    code = int(os.environ.get("SIGNOFF_CODE", "8"))
    vdown, vup = edges_from(os.path.join(folder, "window.txt"))
    vset = 0.4 + 0.02 * code
    emit("vdown_error_mv", (vdown - (vset - 0.025)) * 1e3)
    emit("vup_error_mv", (vup - (vset + 0.025)) * 1e3)


def bench_codes(folder):
    edges = {code: edges_from(os.path.join(folder, f"codes_{code}.txt"))
             for code in range(16)}
    smallest, largest = code_steps(edges)
    emit("step_min_mv", smallest * 1e3)
    emit("step_max_mv", largest * 1e3)


def step_run(folder, name, start=2e-6):
    table = read_table(os.path.join(folder, name))
    keep = after(table, start)
    return table, keep


def bench_step_up(folder):
    vdown, vup = edges_from(os.path.join(folder, "edges.txt"))
    for label, name in (("", "step_5ma.txt"), ("_1ma", "step_1ma.txt")):
        table, keep = step_run(folder, name)
        rail = column(table, "v(out)")
        emit(f"undershoot{label}_mv", undershoot(rail[keep], vdown) * 1e3)
        emit(f"rebound{label}_mv", overshoot(rail[keep], vup) * 1e3)
        emit(f"start{label}_mv", (rail[~keep][-1] - vdown) * 1e3)


def bench_step_down(folder):
    vdown, vup = edges_from(os.path.join(folder, "edges.txt"))
    worst = -math.inf
    for label, name in (("dn", "from_dn.txt"), ("up", "from_up.txt")):
        table, keep = step_run(folder, name)
        rail = column(table, "v(out)")
        value = overshoot(rail[keep], vup)
        emit(f"overshoot_from_{label}_mv", value * 1e3)
        emit(f"start_from_{label}_mv", (rail[~keep][-1] - (vdown if label == "dn" else vup)) * 1e3)
        worst = max(worst, value)
    emit("overshoot_mv", worst * 1e3)


def bench_burst(folder):
    vdown, vup = edges_from(os.path.join(folder, "edges.txt"))
    table = read_table(os.path.join(folder, "burst.txt"))
    time = column(table, "time")
    rail = column(table, "v(out)")
    source_a = column(table, "mp_a")
    sink_a = column(table, "mn_a")
    emit("excursion_mv", excursion(rail, vdown, vup) * 1e3)
    emit("overlap_ua", overlap(source_a, sink_a) * 1e6)
    emit("inside_ns", inside_conduction(time, rail, source_a, sink_a, vdown, vup) * 1e9)


def bench_startup(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(os.path.join(folder, "startup.txt"))
    time = column(table, "time")
    release = column(table, "v(xdut.release)")
    ready, final = settle_time(time, column(table, "core_a"), ENABLE_TIME_S, READY_BAND)
    if abs(final - CORE_IDLE_A) > CORE_IDLE_BAND * CORE_IDLE_A:
        raise MeasureError(f"core current {final * 1e6:.3f} uA is not within "
                           f"25 percent of {CORE_IDLE_A * 1e6:.1f} uA")
    if release[-1] < vdd / 2:
        raise MeasureError("release never went high")
    emit("ready_us", ready * 1e6)

    held = read_table(os.path.join(folder, "held_rail.txt"))
    emit("reverse_ua", max(0.0, -np.min(column(held, "mp_a"))) * 1e6)

    low = read_table(os.path.join(folder, "low_vref.txt"))
    emit("low_vref_sink_ua", max(0.0, np.max(column(low, "mn_a"))) * 1e6)
    emit("low_vref_release_v", np.max(column(low, "v(xdut.release)")))


def loop_side(folder, side, current_name):
    operating = read_table(os.path.join(folder, f"{side}_op.txt"))
    target = column(operating, "iset")[0]
    device = column(operating, current_name)[0]
    fire = column(operating, "fire_v")[0]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if abs(device - target) > LOOP_CURRENT_BAND * target:
        print(f"{side} loop: device at {device * 1e3:.4f} mA, set {target * 1e3:.4f} mA",
              file=sys.stderr)
        return None
    if fire > vdd / 2:
        print(f"{side} loop: feed-forward conducts", file=sys.stderr)
        return None
    table = read_table(os.path.join(folder, f"{side}_ac.txt"))
    loop = column(table, "loop_re") + 1j * column(table, "loop_im")
    margin, _ = phase_margin(column(table, "frequency"), loop)
    return margin


def bench_loop(folder):
    for side, current_name in (("src", "mp_a"), ("snk", "mn_a")):
        margin = loop_side(folder, side, current_name)
        if margin is not None:
            emit("pm_deg", margin)


BENCHES = {
    "iq": bench_iq,
    "window": bench_window,
    "codes": bench_codes,
    "step_up": bench_step_up,
    "step_down": bench_step_down,
    "burst": bench_burst,
    "startup": bench_startup,
    "loop": bench_loop,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
