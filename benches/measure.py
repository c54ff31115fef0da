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

CONDUCT_A = 10e-6         # a device conducts above this
INSIDE_MARGIN_V = 5e-3    # the rail counts as inside the window this far in
STATIC_SETTLE_S = 200e-9  # detectors are judged this long after arming
RIPPLE_TURN_V = 0.5e-3    # the rail has passed its first extreme once back by this
STEP_START_S = 2e-6       # load edge of the step decks
READY_BAND = 0.10         # start-up settles within 10 percent
CORE_IDLE_A = 7.2e-6      # design idle current of the core, supply side, both hold followers included
CORE_IDLE_BAND = 0.25
ENABLE_TIME_S = 12e-6     # enable edge of the start-up deck
IQ_WINDOW_S = 20e-6       # idle current averaged over the end of the run
IQ_SETTLED = 0.02         # the two halves of that span agree within this share
IQ_PROFILE_S = 10e-6      # the supply current is printed at this spacing
LOOP_CURRENT_BAND = 0.05
TAIL_SHARE_MAX = 0.60     # largest share of its tail that an OTA may carry
SLOPE_FACTOR = 1.3        # weak-inversion slope of the OTA's input pair
LOW_PHASE_DEG = 30.0      # loop gain's phase limit at the lowest frequency
BOLTZMANN_OVER_Q = 8.617333e-5
DETECT_FALL_S = 2e-6      # rail steps of the detect deck
DETECT_RISE_S = 10e-6
DETECT_STEP_V = 40e-3     # least rail move that counts as the deck's step
DETECT_PROMPT_S = 500e-9  # an expected firing later than this is late
LOGIC_LOW = 0.3           # logic levels, fractions of the supply
LOGIC_HIGH = 0.7
FIT_SPAN_S = 10e-6        # the bus is read from a line over this span before a switching
FIT_GUARD_S = 1e-6        # ending this long before it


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


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}")


def interpolate(x0, x1, y0, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def highest_above(x, y, level):
    """Highest x at which y exceeds level, interpolated toward the next point.

    x must ascend. The level must be crossed inside the sweep."""
    above = np.nonzero(y > level)[0]
    if len(above) == 0:
        raise MeasureError(f"never above {level:g} in the sweep")
    index = above[-1]
    if index == len(x) - 1:
        raise MeasureError(f"still above {level:g} at the top of the sweep")
    return interpolate(x[index], x[index + 1], y[index], y[index + 1], level)


def lowest_above(x, y, level):
    """Lowest x at which y exceeds level, interpolated toward the previous point."""
    above = np.nonzero(y > level)[0]
    if len(above) == 0:
        raise MeasureError(f"never above {level:g} in the sweep")
    index = above[0]
    if index == 0:
        raise MeasureError(f"already above {level:g} at the bottom of the sweep")
    return interpolate(x[index - 1], x[index], y[index - 1], y[index], level)


# Window sweeps

def read_sweep(folder, name="edges"):
    """Read a rail sweep, ordered by rail voltage."""
    table = read_table(os.path.join(folder, f"{name}.txt"))
    order = np.argsort(column(table, "rail_v"), kind="stable")
    return {key: values[order] for key, values in table.items()}


def set_point(sweep):
    vset = column(sweep, "vset_v")
    if np.ptp(vset) > 1e-9:
        raise MeasureError("set point changes within the sweep")
    return vset[0]


def device_edges(rail, source_a, sink_a):
    """Vdown, the highest rail at which MP conducts, and Vup, the lowest at which MN does."""
    vdown = highest_above(rail, source_a, CONDUCT_A)
    vup = lowest_above(rail, sink_a, CONDUCT_A)
    return vdown, vup


def sweep_edges(sweep):
    return device_edges(column(sweep, "rail_v"), column(sweep, "mp_a"), column(sweep, "mn_a"))


def inside_current(rail, source_a, sink_a, vdown, vup):
    """Largest current of either device with the rail inside the measured window.

    Where the window has collapsed (Vup at or below Vdown), the points between
    the two edges are taken instead, where both devices conduct."""
    inside = (rail > vdown + INSIDE_MARGIN_V) & (rail < vup - INSIDE_MARGIN_V)
    if vup <= vdown:
        inside = (rail >= vup) & (rail <= vdown)
        if not np.any(inside):
            inside = np.abs(rail - (vup + vdown) / 2) == np.min(np.abs(rail - (vup + vdown) / 2))
    if not np.any(inside):
        raise MeasureError(f"no sweep point inside the window {vdown:.4f} to {vup:.4f} V")
    return float(max(np.max(source_a[inside]), np.max(sink_a[inside])))


def comparator_trips(sweep):
    """Rail voltages where the source side's below and the sink side's above flags trip.

    A flag that stays low over the whole outer part of the sweep trips beyond
    it, and the end of the sweep is taken, which understates its margin."""
    rail = column(sweep, "rail_v")
    half = np.mean(column(sweep, "vdd_v")) / 2
    below = column(sweep, "below_v")
    above = column(sweep, "above_v")
    below_trip = highest_above(rail, below, half) if np.any(below > half) else rail[0]
    above_trip = lowest_above(rail, above, half) if np.any(above > half) else rail[-1]
    return below_trip, above_trip


def static_fires(table):
    """Number of detectors that fire with the bus static, once the paths are armed."""
    time = column(table, "time")
    half = np.mean(column(table, "vdd_v")) / 2
    release = column(table, "release_v") > half
    if not np.any(release):
        raise MeasureError("the paths never armed")
    armed = time >= time[np.argmax(release)] + STATIC_SETTLE_S
    if not np.all(release[armed]) or np.count_nonzero(armed) < 2:
        raise MeasureError("the paths did not stay armed")
    return sum(int(np.any(column(table, name)[armed] > half)) for name in ("fall_v", "rise_v"))


# Comparator hysteresis

def logic_edges(logic, vdd):
    """Indices at which a logic signal has risen past 70 and fallen past 30
    percent of the supply, each after it was last at the other level."""
    rises, falls, high = [], [], False
    for index, value in enumerate(logic):
        if not high and value > LOGIC_HIGH * vdd:
            rises.append(index)
            high = True
        elif high and value < LOGIC_LOW * vdd:
            falls.append(index)
            high = False
    return rises, falls


def switching_points(time, offset, logic, vdd, outward):
    """Distances of the bus beyond vref where a comparator trips and where it releases.

    offset is the bus less vref, and outward is +1 for a comparator that
    trips with its bus above vref and -1 for one that trips below it. The
    comparator must start low and switch exactly once each way."""
    if logic[0] >= LOGIC_LOW * vdd:
        raise MeasureError("not low at the start of the triangle")
    rises, falls = logic_edges(logic, vdd)
    if len(rises) == 0:
        raise MeasureError("never trips")
    if len(falls) == 0:
        raise MeasureError("never releases")
    if len(rises) > 1 or len(falls) > 1:
        raise MeasureError(f"switches {len(rises)} times up and {len(falls)} times down")

    # Read the bus from a line fitted just ahead of each switching, because
    # the comparator's own kickback moves the bus and vref as it switches.
    def beyond(index, rising):
        half = vdd / 2
        while index > 0 and (logic[index - 1] > half) == rising:
            index -= 1
        moment = interpolate(time[index - 1], time[index], logic[index - 1], logic[index], half)
        ahead = (time >= moment - FIT_SPAN_S) & (time <= moment - FIT_GUARD_S)
        if np.count_nonzero(ahead) < 3:
            raise MeasureError(f"too few points ahead of the switching at {moment * 1e6:.2f} us")
        _, value = np.polyfit(time[ahead] - moment, offset[ahead], 1)
        return outward * value

    return beyond(rises[0], True), beyond(falls[0], False)


# Transients

def rising_edge_times(time, logic, half):
    """Times at which a logic signal goes high, the first sample's if it starts high."""
    high = logic > half
    return time[high & np.concatenate(([True], ~high[:-1]))]


def rising_edges(logic, half):
    """Number of times a logic signal goes high, counting a signal high from the start."""
    return len(rising_edge_times(np.arange(len(logic)), logic, half))


def hold_ripple(rail, active, recovers_upward):
    """Rail ripple while a path holds, after the rail's first extreme.

    The path holds from its first firing to its last release. Once the rail
    has turned back from its first extreme, a recovery should be monotonic,
    so the ripple is the largest move against the recovery's direction."""
    held = np.nonzero(active)[0]
    if len(held) == 0:
        return 0.0
    rail = rail[held[0]:held[-1] + 1]
    if not recovers_upward:
        rail = -rail
    extreme = np.minimum.accumulate(rail)
    turned = np.nonzero(rail - extreme > RIPPLE_TURN_V)[0]
    if len(turned) == 0:
        return 0.0
    rail = rail[turned[0]:]
    return float(np.max(np.maximum.accumulate(rail) - rail))


def step_figures(table, start=STEP_START_S):
    """Firings of each path and the worse hold ripple over one load edge."""
    time = column(table, "time")
    if time[-1] <= start:
        raise MeasureError(f"run ends before the load edge at {start} s")
    half = np.mean(column(table, "vdd_v")) / 2
    rail = column(table, "v(out)")
    source = column(table, "fire_src_v")
    sink = column(table, "fire_snk_v")
    fires = {"src": rising_edges(source, half), "snk": rising_edges(sink, half)}
    ripple = max(hold_ripple(rail, source > half, recovers_upward=True),
                 hold_ripple(rail, sink > half, recovers_upward=False))
    return fires, ripple


def after(table, start):
    time = column(table, "time")
    keep = time >= start
    if not np.any(keep) or np.all(keep):
        raise MeasureError(f"no samples both sides of {start} s")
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


def idle_current(supply_a, source_a, sink_a, rail_a):
    """Idle current with each device's own current added in full.

    The supply feeds the core and MP, and the rail feeds the divider and MN
    less what MP returns, so MP's current would cancel in a plain sum."""
    core = supply_a - source_a
    divider = rail_a - sink_a + source_a
    return core + divider + np.abs(source_a) + np.abs(sink_a)


# Linear loops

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


def tail_share(bus_error, temp_c):
    """Share of its tail that a five-transistor OTA delivers at a given input.

    The pair is taken in weak inversion. Its slope factor was set so that the
    sink side at tt, 1 mA, reads the share that MN's 1:1040 mirror implies."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return math.tanh(bus_error / (2 * SLOPE_FACTOR * thermal))


def check_device_current(side, device, target):
    if abs(device - target) > LOOP_CURRENT_BAND * target:
        raise MeasureError(f"{side} loop: device at {device * 1e3:.4f} mA, "
                           f"set {target * 1e3:.4f} mA")


def loop_margin(side, frequency, loop):
    """Phase margin and crossover of a loop gain whose low end has the right sign."""
    low_phase = math.degrees(np.angle(loop[0]))
    if abs(low_phase) > LOW_PHASE_DEG:
        raise MeasureError(f"{side} loop: phase {low_phase:.1f} deg at the lowest frequency")
    try:
        return phase_margin(frequency, loop)
    except MeasureError as failure:
        raise MeasureError(f"{side} loop: {failure}, gain {abs(loop[0]):.3g} "
                           f"at the lowest frequency")


def loop_side(folder, side, current_name, temp_c):
    """Phase margin of one loop after checking its operating point."""
    operating = read_table(os.path.join(folder, f"{side}_op.txt"))
    half = column(operating, "vdd_v")[0] / 2
    check_device_current(side, column(operating, current_name)[0],
                         column(operating, "iset")[0])
    if column(operating, "fire_v")[0] > half:
        raise MeasureError(f"{side} loop: feed-forward conducts")

    # OTA's share of its tail from the bus error
    error = column(operating, "bus_v")[0] - column(operating, "vref_v")[0]
    if side == "src":
        error = -error
    share = tail_share(error, temp_c)
    if share > TAIL_SHARE_MAX:
        raise MeasureError(f"{side} loop: OTA at {share:.0%} of its tail "
                           f"(bus error {error * 1e3:.1f} mV)")

    # loop gain
    table = read_table(os.path.join(folder, f"{side}_ac.txt"))
    loop = column(table, "loop_re") + 1j * column(table, "loop_im")
    margin, _ = loop_margin(side, column(table, "frequency"), loop)
    return margin, share, error


def buffer_side(folder, side, current_name):
    """Phase margin of one side with its buffer held on, after checking its operating point.

    The operating point is the one that the AC run solved, read from probe
    columns of the same table."""
    table = read_table(os.path.join(folder, f"{side}_ac.txt"))
    half = column(table, "vdd_v")[0] / 2
    check_device_current(side, column(table, current_name)[0], column(table, "iset_a")[0])
    if column(table, "fire_v")[0] < half:
        raise MeasureError(f"{side} loop: latch output not held high")
    if column(table, "tail_v")[0] > half:
        raise MeasureError(f"{side} loop: buffer tail switched off")

    # bus error, positive outside the window
    error = column(table, "bus_v")[0] - column(table, "vref_v")[0]
    if side == "src":
        error = -error

    loop = column(table, "loop_re") + 1j * column(table, "loop_im")
    margin, crossover = loop_margin(side, column(table, "frequency"), loop)
    return {"margin": margin, "crossover": crossover, "error": error,
            "drive": column(table, "drive_v")[0]}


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
    time = column(table, "time")
    total = idle_current(column(table, "supply_a"), column(table, "mp_a"),
                         column(table, "mn_a"), column(table, "rail_a"))

    # supply current over the whole run, for the log
    for mark in np.arange(IQ_PROFILE_S, time[-1] + 1e-12, IQ_PROFILE_S):
        near = np.abs(time - mark) <= IQ_PROFILE_S / 4
        emit(f"iq_at_{mark * 1e6:.0f}us_ua", np.mean(total[near]) * 1e6)

    # judge only a settled end of the run
    start = time[-1] - IQ_WINDOW_S
    if time[0] > start:
        raise MeasureError(f"run shorter than {IQ_WINDOW_S * 1e6:.0f} us")
    early = total[(time >= start) & (time < start + IQ_WINDOW_S / 2)]
    late = total[time >= start + IQ_WINDOW_S / 2]
    if abs(np.mean(late) - np.mean(early)) > IQ_SETTLED * abs(np.mean(late)):
        raise MeasureError(f"idle current still moving: {np.mean(early) * 1e6:.3f} uA, "
                           f"then {np.mean(late) * 1e6:.3f} uA")
    keep = time >= start
    emit("iq_ua", np.mean(total[keep]) * 1e6)
    emit("mp_ua", np.mean(column(table, "mp_a")[keep]) * 1e6)
    emit("mn_ua", np.mean(column(table, "mn_a")[keep]) * 1e6)


def bench_window(folder):
    sweep = read_sweep(folder)
    vset = set_point(sweep)
    vdown, vup = sweep_edges(sweep)
    inside = inside_current(column(sweep, "rail_v"), column(sweep, "mp_a"),
                            column(sweep, "mn_a"), vdown, vup)
    below, above = comparator_trips(sweep)
    fires = static_fires(read_table(os.path.join(folder, "static.txt")))
    emit("vdown_error_mv", (vdown - (vset - 0.025)) * 1e3)
    emit("vup_error_mv", (vup - (vset + 0.025)) * 1e3)
    emit("inside_ua", inside * 1e6)
    emit("below_trip_mv", (below - vset) * 1e3)
    emit("above_trip_mv", (above - vset) * 1e3)
    emit("below_margin_mv", (vdown - below) * 1e3)
    emit("above_margin_mv", (above - vup) * 1e3)
    emit("static_fires", fires)


def bench_codes(folder):
    edges = {}
    for code in range(16):
        sweep = read_sweep(folder, f"codes_{code}")
        vset = set_point(sweep)
        if abs(vset - (0.4 + 0.02 * code)) > 1e-6:
            raise MeasureError(f"table of code {code} holds set point {vset:.4f} V")
        edges[code] = sweep_edges(sweep)
    smallest, largest = code_steps(edges)
    emit("step_min_mv", smallest * 1e3)
    emit("step_max_mv", largest * 1e3)


def bench_step_up(folder):
    vdown, vup = sweep_edges(read_sweep(folder))
    for label, name in (("", "step_5ma.txt"), ("_1ma", "step_1ma.txt")):
        table = read_table(os.path.join(folder, name))
        keep = after(table, STEP_START_S)
        rail = column(table, "v(out)")
        fires, ripple = step_figures(table)
        emit(f"undershoot{label}_mv", undershoot(rail[keep], vdown) * 1e3)
        emit(f"rebound{label}_mv", overshoot(rail[keep], vup) * 1e3)
        emit(f"start{label}_mv", (rail[~keep][-1] - vdown) * 1e3)
        emit(f"fires_src{label}", fires["src"])
        emit(f"fires_snk{label}", fires["snk"])
        emit(f"fires{label}", fires["src"] + fires["snk"])
        emit(f"ripple{label}_mv", ripple * 1e3)


def bench_step_down(folder):
    vdown, vup = sweep_edges(read_sweep(folder))
    worst, most, roughest = -math.inf, 0, 0.0
    for label, name, edge in (("dn", "from_dn.txt", vdown), ("up", "from_up.txt", vup),
                              ("hold", "from_hold.txt", vdown)):
        table = read_table(os.path.join(folder, name))
        keep = after(table, STEP_START_S)
        rail = column(table, "v(out)")
        value = overshoot(rail[keep], vup)
        fires, ripple = step_figures(table)
        emit(f"overshoot_from_{label}_mv", value * 1e3)
        emit(f"start_from_{label}_mv", (rail[~keep][-1] - edge) * 1e3)
        emit(f"fires_src_from_{label}", fires["src"])
        emit(f"fires_snk_from_{label}", fires["snk"])
        emit(f"ripple_from_{label}_mv", ripple * 1e3)
        if label == "hold":
            emit("fires_from_hold", fires["src"] + fires["snk"])
            continue
        worst = max(worst, value)
        most = max(most, fires["src"] + fires["snk"])
        roughest = max(roughest, ripple)

    # the specification's row: the worse of the two edges
    emit("overshoot_mv", worst * 1e3)
    emit("fires", most)
    emit("ripple_mv", roughest * 1e3)


def bench_burst(folder):
    vdown, vup = sweep_edges(read_sweep(folder))
    table = read_table(os.path.join(folder, "burst.txt"))
    time = column(table, "time")
    rail = column(table, "v(out)")
    source_a = column(table, "mp_a")
    sink_a = column(table, "mn_a")
    emit("excursion_mv", excursion(rail, vdown, vup) * 1e3)
    emit("overlap_ua", overlap(source_a, sink_a) * 1e6)
    emit("inside_ns", inside_conduction(time, rail, source_a, sink_a, vdown, vup) * 1e9)


def ramp_edge(table, current_name):
    """Rail at which a device first carries 10 uA on a ramp of the forced rail."""
    time = column(table, "time")
    when = lowest_above(time, column(table, current_name), CONDUCT_A)
    return float(np.interp(when, time, column(table, "v(out)")))


def bench_burst_drawn(folder):
    vdown = ramp_edge(read_table(os.path.join(folder, "ramp_dn.txt")), "mp_a")
    vup = ramp_edge(read_table(os.path.join(folder, "ramp_up.txt")), "mn_a")
    if vdown >= vup:
        raise MeasureError(f"the source edge {vdown:.4f} V is not below the sink edge {vup:.4f} V")
    table = read_table(os.path.join(folder, "burst.txt"))
    rail = column(table, "v(out)")
    emit("vdown_v", vdown)
    emit("vup_v", vup)
    emit("excursion_mv", excursion(rail, vdown, vup) * 1e3)
    emit("undershoot_mv", undershoot(rail, vdown) * 1e3)
    emit("overshoot_mv", overshoot(rail, vup) * 1e3)


def bench_startup(folder):
    vdd = environment("SIGNOFF_VDD")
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


def bench_loop(folder):
    temp_c = environment("SIGNOFF_TEMP")
    results = [loop_side(folder, side, current_name, temp_c)
               for side, current_name in (("src", "mp_a"), ("snk", "mn_a"))]
    for (margin, share, error), side in zip(results, ("src", "snk")):
        emit(f"tail_share_{side}", share)
        emit(f"bus_error_{side}_mv", error * 1e3)
    for margin, _, _ in results:
        emit("pm_deg", margin)


def bench_buffer_loop(folder):
    results, failures = {}, []
    for side, current_name in (("src", "mp_a"), ("snk", "mn_a")):
        try:
            results[side] = buffer_side(folder, side, current_name)
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError("; ".join(failures))
    for side, result in results.items():
        emit(f"bus_error_{side}_mv", result["error"] * 1e3)
        emit(f"drive_{side}_mv", result["drive"] * 1e3)
        emit(f"crossover_{side}_khz", result["crossover"] * 1e-3)
        emit(f"pm_{side}_deg", result["margin"])
    for result in results.values():
        emit("pm_deg", result["margin"])


def bench_detect(folder):
    table = read_table(os.path.join(folder, "detect.txt"))
    time = column(table, "time")
    rail = column(table, "v(out)")
    half = np.mean(column(table, "vdd_v")) / 2

    # judge from shortly after arming
    release = column(table, "release_v") > half
    if not np.any(release):
        raise MeasureError("the paths never armed")
    start = time[np.argmax(release)] + STATIC_SETTLE_S
    if start >= DETECT_FALL_S:
        raise MeasureError(f"the paths armed at {start * 1e6:.2f} us, after the falling step")
    judged = time >= start
    if not np.all(release[judged]):
        raise MeasureError("the paths did not stay armed")
    if time[-1] <= DETECT_RISE_S:
        raise MeasureError(f"run ends before the rising step at {DETECT_RISE_S} s")

    # check that the rail followed both steps
    quiet = judged & (time < DETECT_FALL_S)
    falling = (time >= DETECT_FALL_S) & (time < DETECT_RISE_S)
    rising = time >= DETECT_RISE_S
    level = np.mean(rail[quiet])
    if np.min(rail[falling]) > level - DETECT_STEP_V:
        raise MeasureError(f"the rail fell only {(level - np.min(rail[falling])) * 1e3:.1f} mV")
    if np.max(rail[rising]) < level + DETECT_STEP_V:
        raise MeasureError(f"the rail rose only {(np.max(rail[rising]) - level) * 1e3:.1f} mV")

    # count each path's firings in each window, a path high at the start included
    windows = {"quiet": (start, DETECT_FALL_S), "fall": (DETECT_FALL_S, DETECT_RISE_S),
               "rise": (DETECT_RISE_S, math.inf)}
    expected = {"src": "fall", "snk": "rise"}
    fires, delays = {"src": {}, "snk": {}}, []
    for path in fires:
        edge_times = rising_edge_times(time[judged], column(table, f"fire_{path}_v")[judged], half)
        for window, (begin, end) in windows.items():
            inside = edge_times[(edge_times >= begin) & (edge_times < end)]
            fires[path][window] = len(inside)
            if window == expected[path] and len(inside) > 0:
                delays.append(inside[0] - begin)
    missed = sum(int(fires[path][window] == 0) for path, window in expected.items())
    late = sum(int(delay >= DETECT_PROMPT_S) for delay in delays)
    wrong = (fires["src"]["quiet"] + fires["snk"]["quiet"]
             + fires["snk"]["fall"] + fires["src"]["rise"])
    for path in ("src", "snk"):
        for window in ("fall", "rise"):
            emit(f"fires_{path}_{window}", fires[path][window])
    emit("missed_fires", missed)
    emit("late_fires", late)
    emit("wrong_fires", wrong)


def bench_hysteresis(folder):
    table = read_table(os.path.join(folder, "hysteresis.txt"))
    time = column(table, "time")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not ascend")
    vdd = np.mean(column(table, "vdd_v"))
    if np.any(column(table, "bias_ok_v") < vdd / 2):
        raise MeasureError("bias_ok is low during the triangle")
    vref = column(table, "vref_v")
    points = {}
    for name, bus, outward in (("below", "bus_dn_v", -1), ("above", "bus_up_v", 1)):
        try:
            points[name] = switching_points(time, column(table, bus) - vref,
                                            column(table, f"{name}_v"), vdd, outward)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
    for name, (trip, release) in points.items():
        emit(f"{name}_trip_mv", trip * 1e3)
        emit(f"{name}_release_mv", release * 1e3)
        emit(f"{name}_hysteresis_mv", (trip - release) * 1e3)


BENCHES = {
    "iq": bench_iq,
    "window": bench_window,
    "codes": bench_codes,
    "step_up": bench_step_up,
    "step_down": bench_step_down,
    "burst": bench_burst,
    "burst_drawn": bench_burst_drawn,
    "startup": bench_startup,
    "loop": bench_loop,
    "buffer_loop": bench_buffer_loop,
    "detect": bench_detect,
    "hysteresis": bench_hysteresis,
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
