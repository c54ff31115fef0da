"""Bench measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def device_currents(rail, vdown, vup, slope=2e-3):
    """Each device's own current, 10 uA at its edge and e-fold per slope volts."""
    source = 10e-6 * np.exp((vdown - rail) / slope)
    sink = 10e-6 * np.exp((rail - vup) / slope)
    return np.minimum(source, 20e-3), np.minimum(sink, 20e-3)


def window_sweep(vset, vdown, vup, below=None, above=None, vdd=1.2):
    """A rail sweep as edges.inc writes it, on its 0.5 mV and 5 mV grid."""
    offset = np.interp(np.arange(-83, 84), [-83, -72, -2, 2, 72, 83],
                       [-100e-3, -45e-3, -10e-3, 10e-3, 45e-3, 100e-3])
    rail = vset + offset
    source, sink = device_currents(rail, vdown, vup)
    below = vdown - 5e-3 if below is None else below
    above = vup + 5e-3 if above is None else above
    return {"v-sweep": np.arange(-83, 84), "rail_v": rail, "vset_v": np.full_like(rail, vset),
            "vdd_v": np.full_like(rail, vdd), "mp_a": source, "mn_a": sink,
            "below_v": np.where(rail < below, vdd, 0.0),
            "above_v": np.where(rail > above, vdd, 0.0)}


def static_run(fall_at=None, rise_at=None, release_at=50e-9, vdd=1.2):
    time = np.linspace(0, 1e-6, 501)
    fall = np.zeros_like(time) if fall_at is None else np.where(time >= fall_at, vdd, 0.0)
    rise = np.zeros_like(time) if rise_at is None else np.where(time >= rise_at, vdd, 0.0)
    return {"time": time, "vdd_v": np.full_like(time, vdd),
            "release_v": np.where(time >= release_at, vdd, 0.0), "fall_v": fall, "rise_v": rise}


# Window edges from each device's own current

def test_edges_known_answer():
    sweep = window_sweep(0.56, 0.5372, 0.5841)
    vdown, vup = measure.sweep_edges(sweep)
    assert vdown == pytest.approx(0.5372, abs=0.05e-3)
    assert vup == pytest.approx(0.5841, abs=0.05e-3)


def test_edges_independent_of_sweep_order(tmp_path):
    sweep = window_sweep(0.40, 0.378, 0.421)
    write_table(tmp_path / "edges.txt", {name: values[::-1] for name, values in sweep.items()})
    backward = measure.sweep_edges(measure.read_sweep(str(tmp_path)))
    assert backward == pytest.approx(measure.sweep_edges(sweep))


def test_edges_reject_swapped_devices():
    sweep = window_sweep(0.56, 0.535, 0.585)
    sweep["mp_a"], sweep["mn_a"] = sweep["mn_a"], sweep["mp_a"]
    with pytest.raises(measure.MeasureError):
        measure.sweep_edges(sweep)


def test_edges_reject_missing_sink_edge():
    sweep = window_sweep(0.56, 0.535, 0.585)
    sweep["mn_a"] = np.zeros_like(sweep["mn_a"])
    with pytest.raises(measure.MeasureError):
        measure.sweep_edges(sweep)


def test_edges_see_a_device_conducting_inside_the_window():
    # MP leaks 71 uA up to 15 mV above Vset and MN sinks the same from 5 mV
    # below Vset, so the net current at out is zero while both conduct.
    sweep = window_sweep(0.40, 0.375, 0.425)
    rail = sweep["rail_v"]
    sweep["mp_a"] = sweep["mp_a"] + np.where(rail < 0.4152, 71e-6, 0.0)
    sweep["mn_a"] = sweep["mn_a"] + np.where(rail > 0.3948, 71e-6, 0.0)
    vdown, vup = measure.sweep_edges(sweep)
    assert vdown == pytest.approx(0.4154, abs=0.2e-3)
    assert vup == pytest.approx(0.3907, abs=0.2e-3)


@pytest.mark.parametrize("source_leak, sink_leak", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_inside_current_takes_the_larger_device(source_leak, sink_leak):
    sweep = window_sweep(0.56, 0.535, 0.585)
    rail = sweep["rail_v"]
    middle = np.abs(rail - 0.56) < 2e-3
    sweep["mp_a"] = sweep["mp_a"] + np.where(middle, source_leak, 0.0)
    sweep["mn_a"] = sweep["mn_a"] + np.where(middle, sink_leak, 0.0)
    vdown, vup = measure.sweep_edges(sweep)
    inside = measure.inside_current(rail, sweep["mp_a"], sweep["mn_a"], vdown, vup)
    assert inside == pytest.approx(3e-6, rel=0.01)


def test_inside_current_rejects_a_window_without_points():
    rail = np.linspace(0.5, 0.6, 201)
    with pytest.raises(measure.MeasureError):
        measure.inside_current(rail, np.zeros_like(rail), np.zeros_like(rail), 0.56, 0.568)


def test_inside_current_of_a_collapsed_window():
    # MP leaks 60 uA up to 0.7524 V, past the sink edge at 0.7501 V
    sweep = window_sweep(0.70, 0.675, 0.7501)
    rail = sweep["rail_v"]
    sweep["mp_a"] = sweep["mp_a"] + np.where(rail < 0.7524, 60e-6, 0.0)
    vdown, vup = measure.sweep_edges(sweep)
    assert vup < vdown
    inside = measure.inside_current(rail, sweep["mp_a"], sweep["mn_a"], vdown, vup)
    assert inside == pytest.approx(60e-6, rel=0.1)


def test_comparator_trips_known_answer():
    sweep = window_sweep(0.56, 0.535, 0.585, below=0.5281, above=0.5807)
    below, above = measure.comparator_trips(sweep)
    assert below == pytest.approx(0.5281, abs=0.3e-3)
    assert above == pytest.approx(0.5807, abs=0.3e-3)


def test_comparator_trips_beyond_the_sweep_take_its_end():
    sweep = window_sweep(0.56, 0.535, 0.585, below=0.40, above=0.70)
    below, above = measure.comparator_trips(sweep)
    assert below == pytest.approx(0.46)
    assert above == pytest.approx(0.66)


def test_comparator_trips_reject_a_flag_stuck_high():
    sweep = window_sweep(0.56, 0.535, 0.585)
    sweep["above_v"] = np.full_like(sweep["above_v"], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.comparator_trips(sweep)


@pytest.mark.parametrize("fall_at, rise_at, expected", [
    (None, None, 0), (600e-9, None, 1), (None, 600e-9, 1), (600e-9, 300e-9, 2),
])
def test_static_fires_counts_detectors(fall_at, rise_at, expected):
    assert measure.static_fires(static_run(fall_at, rise_at)) == expected


def test_static_fires_ignores_the_settling_after_arming():
    run = static_run()
    run["fall_v"] = np.where(run["time"] < 150e-9, 1.2, 0.0)
    assert measure.static_fires(run) == 0


def test_static_fires_rejects_paths_never_armed():
    with pytest.raises(measure.MeasureError):
        measure.static_fires(static_run(release_at=2e-6))


def test_window_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "edges.txt", window_sweep(0.56, 0.538, 0.581, below=0.530, above=0.578))
    write_table(tmp_path / "static.txt", static_run(fall_at=500e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "window"]) == 0
    printed = capsys.readouterr().out
    assert "vdown_error_mv = 3" in printed
    assert "vup_error_mv = -4" in printed
    assert "below_margin_mv = 8" in printed
    assert "above_margin_mv = -3" in printed
    assert "static_fires = 1" in printed


def test_window_bench_fails_without_its_static_run(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "edges.txt", window_sweep(0.56, 0.538, 0.581))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "window"]) == 1
    assert capsys.readouterr().out == ""


# Comparator hysteresis

def comparator(beyond, trip, release, vdd):
    """Output of a hysteretic comparator given its bus's distance beyond vref."""
    state, logic = False, []
    for distance in beyond:
        state = distance >= trip if not state else distance > release
        logic.append(vdd if state else 0.0)
    return np.array(logic)


def hysteresis_run(below=(10.4e-3, -3.1e-3), above=(9.2e-3, -2.6e-3), vdd=1.2):
    """The hysteresis deck's two triangles, each comparator switching at the
    given trip and release distances beyond vref."""
    time = np.linspace(100e-6, 500e-6, 4001)
    vref = np.full_like(time, 0.2997)
    dn = vref + np.interp(time, [100e-6, 200e-6, 300e-6], [15e-3, -25e-3, 15e-3])
    up = vref + np.interp(time, [300e-6, 400e-6, 500e-6], [-15e-3, 25e-3, -15e-3])
    return {"time": time, "vdd_v": np.full_like(time, vdd), "bias_ok_v": np.full_like(time, vdd),
            "vref_v": vref, "bus_dn_v": dn, "bus_up_v": up,
            "below_v": comparator(vref - dn, *below, vdd),
            "above_v": comparator(up - vref, *above, vdd)}


def hysteresis_figures(folder, monkeypatch, capsys, run):
    write_table(folder / "hysteresis.txt", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure.py", "hysteresis"]) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_hysteresis_known_answer(tmp_path, monkeypatch, capsys):
    figures = hysteresis_figures(tmp_path, monkeypatch, capsys, hysteresis_run())
    assert figures["below_trip_mv"] == pytest.approx(10.4, abs=0.05)
    assert figures["below_release_mv"] == pytest.approx(-3.1, abs=0.05)
    assert figures["below_hysteresis_mv"] == pytest.approx(13.5, abs=0.05)
    assert figures["above_trip_mv"] == pytest.approx(9.2, abs=0.05)
    assert figures["above_release_mv"] == pytest.approx(-2.6, abs=0.05)
    assert figures["above_hysteresis_mv"] == pytest.approx(11.8, abs=0.05)


@pytest.mark.parametrize("below, above", [((12e-3, 5e-3), (9e-3, -6e-3)),
                                          ((9e-3, -6e-3), (12e-3, 5e-3))])
def test_hysteresis_keeps_each_side_apart(tmp_path, monkeypatch, capsys, below, above):
    figures = hysteresis_figures(tmp_path, monkeypatch, capsys, hysteresis_run(below, above))
    assert figures["below_hysteresis_mv"] == pytest.approx((below[0] - below[1]) * 1e3, abs=0.05)
    assert figures["above_hysteresis_mv"] == pytest.approx((above[0] - above[1]) * 1e3, abs=0.05)


def test_hysteresis_ignores_the_kickback_at_each_switching(tmp_path, monkeypatch, capsys):
    run = hysteresis_run()
    for logic, bus in (("below_v", "bus_dn_v"), ("above_v", "bus_up_v")):
        for index in np.nonzero(np.diff(run[logic]) != 0)[0]:
            near = np.abs(run["time"] - run["time"][index]) < 0.5e-6
            run[bus][near] += 3e-3
    figures = hysteresis_figures(tmp_path, monkeypatch, capsys, run)
    assert figures["below_trip_mv"] == pytest.approx(10.4, abs=0.05)
    assert figures["below_release_mv"] == pytest.approx(-3.1, abs=0.05)
    assert figures["above_trip_mv"] == pytest.approx(9.2, abs=0.05)
    assert figures["above_release_mv"] == pytest.approx(-2.6, abs=0.05)


def test_hysteresis_counts_a_wiggle_between_the_logic_levels_once(tmp_path, monkeypatch, capsys):
    run = hysteresis_run()
    for name in ("below_v", "above_v"):
        first = np.argmax(run[name] > 0)
        run[name][first - 1:first + 4] = [0.50, 0.66, 0.45, 0.62, 1.2]
    figures = hysteresis_figures(tmp_path, monkeypatch, capsys, run)
    assert figures["below_hysteresis_mv"] == pytest.approx(13.5, abs=0.2)
    assert figures["above_hysteresis_mv"] == pytest.approx(11.8, abs=0.2)


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("change, message", [
    ("never_trips", "never trips"),
    ("never_releases", "never releases"),
    ("chatters", "switches 2 times up and 2 times down"),
    ("starts_high", "not low at the start"),
    ("switches_at_the_start", "too few points ahead"),
])
def test_hysteresis_rejects_a_bad_comparator(tmp_path, monkeypatch, capsys, side, change, message):
    good = (10e-3, -3e-3)
    bad = {"never_trips": (30e-3, -3e-3), "never_releases": (10e-3, -20e-3)}.get(change, good)
    run = hysteresis_run(**{side: bad})
    logic = run[f"{side}_v"]
    if change == "chatters":
        first = np.argmax(logic > 0)
        logic[first + 2] = 0.0
    if change == "starts_high":
        logic[0] = 1.2
    if change == "switches_at_the_start":
        logic[:] = 0.0
        logic[2:1600] = 1.2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "hysteresis.txt", run)
    assert measure.main(["measure.py", "hysteresis"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert f"{side}: {message}" in printed.err


@pytest.mark.parametrize("change", ["no_table", "no_sink_column", "garbled", "nan",
                                    "bias_not_started", "time_backward"])
def test_hysteresis_bench_fails_on_bad_input(tmp_path, monkeypatch, capsys, change):
    run = hysteresis_run()
    if change == "no_sink_column":
        del run["above_v"]
    if change == "bias_not_started":
        run["bias_ok_v"][:40] = 0.0
    if change == "time_backward":
        run["time"][1000], run["time"][1001] = run["time"][1001], run["time"][1000]
    if change != "no_table":
        write_table(tmp_path / "hysteresis.txt", run)
    if change == "garbled":
        with open(tmp_path / "hysteresis.txt", "a") as handle:
            handle.write("5.1e-04 1.2 1.2 0.2997 0.31 0.28 0 ??\n")
    if change == "nan":
        with open(tmp_path / "hysteresis.txt", "a") as handle:
            handle.write("5.1e-04 1.2 1.2 0.2997 0.31 0.28 nan 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "hysteresis"]) == 1
    assert capsys.readouterr().out == ""


# Firings and hold ripple

def test_rising_edges_counts_each_firing():
    logic = np.array([0, 1.2, 1.2, 0, 0, 1.2, 0, 1.2])
    assert measure.rising_edges(logic, 0.6) == 3
    assert measure.rising_edges(np.array([1.2, 1.2, 0, 1.2]), 0.6) == 2


def recovery(time, edge=2e-6):
    """Rail that falls 40 mV after a step and recovers smoothly over 2 us."""
    after = np.clip(time - edge, 0, None)
    return 0.535 - 0.040 * (after / 100e-9) * np.exp(1 - after / 100e-9) * (after < 100e-9) \
        - 0.040 * np.exp(-(after - 100e-9) / 2e-6) * (after >= 100e-9)


def test_hold_ripple_of_a_smooth_recovery_is_near_zero():
    time = np.linspace(0, 12e-6, 24001)
    rail = recovery(time)
    active = (time > 2.05e-6) & (time < 10e-6)
    assert measure.hold_ripple(rail, active, recovers_upward=True) < 0.1e-3


def test_hold_ripple_of_a_relaxation_oscillation():
    time = np.linspace(0, 12e-6, 24001)
    phase = ((time - 2e-6) * 10e6) % 1.0
    sawtooth = np.where(phase < 0.5, phase * 2, 2 - phase * 2) * 0.030
    rail = recovery(time) + np.where(time > 2.3e-6, sawtooth - 0.015, 0.0)
    active = (time > 2.05e-6) & (time < 10e-6)
    assert measure.hold_ripple(rail, active, recovers_upward=True) == pytest.approx(0.030, rel=0.15)


def test_hold_ripple_follows_the_sink_direction():
    time = np.linspace(0, 12e-6, 24001)
    rail = 1.07 - recovery(time)
    active = (time > 2.05e-6) & (time < 10e-6)
    assert measure.hold_ripple(rail, active, recovers_upward=False) < 0.1e-3
    assert measure.hold_ripple(rail, active, recovers_upward=True) > 30e-3


def test_hold_ripple_is_zero_when_no_path_fires():
    rail = np.linspace(0.5, 0.6, 11)
    assert measure.hold_ripple(rail, np.zeros(11, dtype=bool), recovers_upward=True) == 0.0


def step_run(fires, ripple_mv, vdd=1.2):
    time = np.linspace(0, 12e-6, 12001)
    rail = recovery(time)
    phase = ((time - 2e-6) * 10e6) % 1.0
    rail = rail + ripple_mv * 1e-3 * np.where(time > 2.3e-6, np.abs(phase - 0.5) * 2 - 0.5, 0.0)
    fire = np.zeros_like(time)
    for index in range(fires):
        fire[(time > 2.05e-6 + index * 100e-9) & (time < 2.1e-6 + index * 100e-9)] = vdd
    if fires:
        fire[(time >= 2.05e-6 + (fires - 1) * 100e-9) & (time < 9e-6)] = vdd
    return {"time": time, "v(out)": rail, "vdd_v": np.full_like(time, vdd),
            "mp_a": np.zeros_like(time), "mn_a": np.zeros_like(time),
            "fire_src_v": fire, "fire_snk_v": np.zeros_like(time)}


def test_step_up_bench_prints_firings_and_ripple(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "edges.txt", window_sweep(0.56, 0.535, 0.585))
    write_table(tmp_path / "step_5ma.txt", step_run(3, 30))
    write_table(tmp_path / "step_1ma.txt", step_run(1, 0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step_up"]) == 0
    printed = capsys.readouterr().out
    assert "fires = 3\n" in printed
    assert "fires_1ma = 1\n" in printed
    ripple = float(printed.split("ripple_mv = ")[1].split()[0])
    assert ripple == pytest.approx(30, rel=0.15)
    assert float(printed.split("ripple_1ma_mv = ")[1].split()[0]) < 0.1


@pytest.mark.parametrize("dn_fires, up_fires, hold_peak", [(4, 1, 0.620), (1, 4, 0.620), (1, 1, 0.650)])
def test_step_down_reports_the_worse_edge(tmp_path, monkeypatch, capsys, dn_fires, up_fires, hold_peak):
    write_table(tmp_path / "edges.txt", window_sweep(0.56, 0.535, 0.585))
    for name, peak, fires in (("from_dn.txt", 0.640, dn_fires), ("from_up.txt", 0.615, up_fires),
                              ("from_hold.txt", hold_peak, 1)):
        run = step_run(0, 0)
        run["v(out)"] = np.where(run["time"] < 2e-6, 0.54, peak)
        run["fire_snk_v"] = step_run(fires, 0)["fire_src_v"]
        write_table(tmp_path / name, run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step_down"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("overshoot_mv = ")[-1].split()[0]) == pytest.approx(55, abs=0.5)
    hold = float(printed.split("overshoot_from_hold_mv = ")[1].split()[0])
    assert hold == pytest.approx((hold_peak - 0.585) * 1e3, abs=0.5)
    assert f"fires = {max(dn_fires, up_fires)}\n" in printed


def test_step_bench_fails_without_firing_columns(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "edges.txt", window_sweep(0.56, 0.535, 0.585))
    for name in ("step_5ma.txt", "step_1ma.txt"):
        run = step_run(1, 0)
        del run["fire_snk_v"]
        write_table(tmp_path / name, run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step_up"]) == 1
    assert capsys.readouterr().out == ""


# Idle current

def test_idle_current_adds_a_conducting_device():
    # core 6 uA, divider 0.4 uA, MP carries 71 uA into the held rail
    supply, source, sink = 6e-6 + 71e-6, 71e-6, 0.0
    rail = 0.4e-6 - 71e-6
    assert supply + rail == pytest.approx(6.4e-6)
    assert measure.idle_current(supply, source, sink, rail) == pytest.approx(77.4e-6)


@pytest.mark.parametrize("source, sink", [(71e-6, 20e-6), (20e-6, 71e-6)])
def test_idle_current_adds_both_devices(source, sink):
    supply = 6e-6 + source
    rail = 0.4e-6 + sink - source
    assert measure.idle_current(supply, source, sink, rail) == pytest.approx(97.4e-6)


def test_iq_bench_known_answer(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 100e-6, 1001)
    write_table(tmp_path / "iq.txt", {"time": time, "supply_a": np.full_like(time, 6e-6),
                                      "rail_a": np.full_like(time, 0.5e-6),
                                      "mp_a": np.full_like(time, 1e-9),
                                      "mn_a": np.full_like(time, 2e-9)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "iq"]) == 0
    printed = capsys.readouterr().out
    assert "iq_ua = 6.50" in printed
    assert "iq_at_30us_ua = 6.50" in printed


def test_iq_bench_rejects_a_current_still_moving(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 100e-6, 1001)
    crawl = np.where(time > 85e-6, 13e-6, 6e-6)
    write_table(tmp_path / "iq.txt", {"time": time, "supply_a": crawl,
                                      "rail_a": np.full_like(time, 0.5e-6),
                                      "mp_a": np.zeros_like(time), "mn_a": np.zeros_like(time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "iq"]) != 0
    assert "iq_ua" not in capsys.readouterr().out


# Burst on the extracted core, edges from rail ramps

def write_drawn_run(folder, low, high, vdown=0.375, vup=0.425):
    time = np.linspace(0, 40e-6, 401)
    falling = 0.385 - 0.5e3 * time
    rising = 0.415 + 0.5e3 * time
    source, _ = device_currents(falling, vdown, vup)
    _, sink = device_currents(rising, vdown, vup)
    write_table(folder / "ramp_dn.txt", {"time": time, "v(out)": falling, "mp_a": source})
    write_table(folder / "ramp_up.txt", {"time": time, "v(out)": rising, "mn_a": sink})
    burst = np.linspace(0, 56e-6, 561)
    rail = np.interp(burst, [0, 10e-6, 20e-6, 56e-6], [0.380, low, high, 0.400])
    write_table(folder / "burst.txt", {"time": burst, "v(out)": rail,
                                       "mp_a": np.zeros_like(burst), "mn_a": np.zeros_like(burst),
                                       "v(load_a)": np.zeros_like(burst)})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("low, high, expected", [
    (0.300, 0.470, 75.0),
    (0.340, 0.525, 100.0),
])
def test_burst_drawn_known_answer(tmp_path, monkeypatch, capsys, low, high, expected):
    write_drawn_run(tmp_path, low, high)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "burst_drawn"]) == 0
    out = figures(capsys.readouterr().out)
    assert out["vdown_v"] == pytest.approx(0.375, abs=0.1e-3)
    assert out["vup_v"] == pytest.approx(0.425, abs=0.1e-3)
    assert out["undershoot_mv"] == pytest.approx((0.375 - low) * 1e3, abs=0.2)
    assert out["overshoot_mv"] == pytest.approx((high - 0.425) * 1e3, abs=0.2)
    assert out["excursion_mv"] == pytest.approx(expected, abs=0.2)


def test_burst_drawn_rejects_swapped_ramps(tmp_path, monkeypatch, capsys):
    write_drawn_run(tmp_path, 0.300, 0.470)
    os.replace(tmp_path / "ramp_dn.txt", tmp_path / "spare.txt")
    os.replace(tmp_path / "ramp_up.txt", tmp_path / "ramp_dn.txt")
    os.replace(tmp_path / "spare.txt", tmp_path / "ramp_up.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "burst_drawn"]) != 0
    assert "excursion_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("change", ["missing", "garbled", "never_conducts"])
def test_burst_drawn_fails_on_bad_input(tmp_path, monkeypatch, capsys, change):
    write_drawn_run(tmp_path, 0.300, 0.470)
    if change == "missing":
        os.remove(tmp_path / "ramp_up.txt")
    elif change == "garbled":
        with open(tmp_path / "burst.txt", "a") as handle:
            handle.write("5.7e-05 0.4 nan 0 0\n")
    else:
        time = np.linspace(0, 40e-6, 401)
        write_table(tmp_path / "ramp_dn.txt", {"time": time, "v(out)": 0.385 - 0.5e3 * time,
                                                "mp_a": np.full_like(time, 1e-9)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "burst_drawn"]) != 0
    assert "excursion_mv" not in capsys.readouterr().out


# Excursions

def test_undershoot_and_overshoot_known_answer():
    rail = np.array([0.535, 0.500, 0.470, 0.520, 0.600])
    assert measure.undershoot(rail, 0.535) == pytest.approx(0.065)
    assert measure.overshoot(rail, 0.585) == pytest.approx(0.015)


@pytest.mark.parametrize("low, high, expected", [
    (0.450, 0.600, 0.085),
    (0.520, 0.700, 0.115),
])
def test_excursion_picks_the_worse_side(low, high, expected):
    rail = np.array([0.55, low, 0.56, high, 0.55])
    assert measure.excursion(rail, 0.535, 0.585) == pytest.approx(expected)


def test_excursion_is_zero_inside_the_window():
    rail = np.array([0.54, 0.56, 0.58])
    assert measure.excursion(rail, 0.535, 0.585) == 0.0


@pytest.mark.parametrize("source, sink", [
    ([0.0, 5e-3, 20e-6, 0.0], [0.0, 3e-6, 7e-6, 4e-3]),
    ([0.0, 3e-6, 7e-6, 4e-3], [0.0, 5e-3, 20e-6, 0.0]),
])
def test_overlap_takes_the_smaller_current(source, sink):
    assert measure.overlap(np.array(source), np.array(sink)) == pytest.approx(7e-6)


def test_inside_conduction_known_interval():
    time = np.arange(0, 1001) * 1e-9
    rail = np.full_like(time, 0.56)
    rail[:100] = 0.50
    source = np.zeros_like(time)
    source[:400] = 5e-3
    sink = np.zeros_like(time)
    sink[700:750] = 1e-3
    longest = measure.inside_conduction(time, rail, source, sink, 0.535, 0.585)
    assert longest == pytest.approx(300e-9, abs=2e-9)


# Start-up

def test_settle_time_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    value = np.where(time < 20e-6, 0.0, 6e-6 * (1 - np.exp(-(time - 20e-6) / 2e-6)))
    ready, final = measure.settle_time(time, value, 20e-6, 0.10)
    assert final == pytest.approx(6e-6, rel=1e-3)
    assert ready == pytest.approx(2e-6 * math.log(10), rel=0.02)


def test_settle_time_rejects_a_signal_that_never_settles():
    time = np.linspace(0, 100e-6, 1001)
    value = np.where(np.arange(1001) % 2 == 0, 1e-6, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 20e-6, 0.10)


def test_startup_bench_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["measure.py", "startup"]) == 1


# Linear loops

def test_phase_margin_of_integrator_with_pole():
    frequency = np.logspace(3, 8, 801)
    crossover, pole = 500e3, 1e6
    loop = crossover / (1j * frequency) / (1 + 1j * frequency / pole)
    margin, unity = measure.phase_margin(frequency, loop)
    exact_unity = pole * math.sqrt((math.sqrt(1 + 4 * (crossover / pole) ** 2) - 1) / 2)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact_unity / pole)), abs=0.3)


def test_phase_margin_rejects_no_crossing():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def test_tail_share_known_answer():
    # 60 percent of the tail at 27 C needs 2 n UT atanh(0.6) = 46.7 mV
    assert measure.tail_share(46.67e-3, 27.0) == pytest.approx(0.60, abs=0.002)
    assert measure.tail_share(23.3e-3, 27.0) == pytest.approx(0.33, abs=0.01)
    assert measure.tail_share(-23.3e-3, 27.0) == pytest.approx(-0.33, abs=0.01)
    assert measure.tail_share(46.67e-3, 85.0) < 0.55


def write_loop(folder, src_bus=0.2905, snk_bus=0.3145, src_current=1e-3, low_phase=False):
    frequency = np.logspace(2.3, 8, 201)
    pole = 2e3
    loop = 50 / (1 + 1j * frequency / pole) / (1 + 1j * frequency / 20e6)
    for side in ("src", "snk"):
        gain = -loop if low_phase and side == "snk" else loop
        write_table(folder / f"{side}_ac.txt", {"frequency": frequency,
                                                "loop_re": gain.real, "loop_im": gain.imag})
    write_table(folder / "src_op.txt", {"iset": [1e-3], "vdd_v": [1.2], "mp_a": [src_current],
                                        "mn_a": [0.0], "fire_v": [0.0],
                                        "bus_v": [src_bus], "vref_v": [0.3]})
    write_table(folder / "snk_op.txt", {"iset": [1e-3], "vdd_v": [1.2], "mp_a": [0.0],
                                        "mn_a": [1.002e-3], "fire_v": [0.0],
                                        "bus_v": [snk_bus], "vref_v": [0.3]})


def test_loop_bench_prints_both_margins(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["measure.py", "loop"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("pm_deg") == 2
    assert "tail_share_src = 0.140" in printed
    assert "tail_share_snk = 0.212" in printed


@pytest.mark.parametrize("settings", [
    {"src_current": 0.9e-3},
    {"snk_bus": 0.355},
    {"src_bus": 0.245},
    {"low_phase": True},
])
def test_loop_bench_fails_without_either_figure(tmp_path, monkeypatch, capsys, settings):
    write_loop(tmp_path, **settings)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["measure.py", "loop"]) == 1
    assert capsys.readouterr().out == ""


def test_loop_bench_fails_without_a_side(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path)
    os.remove(tmp_path / "snk_ac.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["measure.py", "loop"]) == 1
    assert capsys.readouterr().out == ""


# Buffer loops

def two_pole_margin(gain, first, second):
    """Crossover and phase margin of gain / (1 + jf/first) / (1 + jf/second)."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


def write_buffer_loop(folder, src_current=2e-3, snk_current=2.03e-3, src_fire=1.2,
                      snk_tail=1e-7, snk_sign=1, src_second=3e6, snk_second=1e6, src_gain=300):
    frequency = np.logspace(math.log10(200), 8, 232)
    sides = {"src": (src_gain, src_second, 1, src_current, 0.0, src_fire, 1e-7, 0.2941),
             "snk": (300, snk_second, snk_sign, 0.0, snk_current, 1.2, snk_tail, 0.3054)}
    for side, (gain, second, sign, source_a, sink_a, fire, tail, bus) in sides.items():
        loop = sign * gain / (1 + 1j * frequency / 10e3) / (1 + 1j * frequency / second)
        count = len(frequency)
        write_table(folder / f"{side}_ac.txt", {
            "frequency": frequency, "loop_re": loop.real, "loop_im": loop.imag,
            "iset_a": np.full(count, 2e-3), "hold_v": np.full(count, 0.37),
            "vdd_v": np.full(count, 1.2), "mp_a": np.full(count, source_a),
            "mn_a": np.full(count, sink_a), "fire_v": np.full(count, fire),
            "tail_v": np.full(count, tail), "drive_v": np.full(count, 0.236),
            "bus_v": np.full(count, bus), "vref_v": np.full(count, 0.2997)})


def run_buffer_loop(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(["measure.py", "buffer_loop"])
    return status, capsys.readouterr()


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


@pytest.mark.parametrize("src_second, snk_second", [(3e6, 1e6), (1e6, 3e6)])
def test_buffer_loop_known_margins(tmp_path, monkeypatch, capsys, src_second, snk_second):
    write_buffer_loop(tmp_path, src_second=src_second, snk_second=snk_second)
    status, printed = run_buffer_loop(tmp_path, monkeypatch, capsys)
    assert status == 0
    figures = printed_figures(printed.out)
    src_unity, src_margin = two_pole_margin(300, 10e3, src_second)
    snk_unity, snk_margin = two_pole_margin(300, 10e3, snk_second)
    assert figures["pm_deg"] == pytest.approx([src_margin, snk_margin], abs=0.5)
    assert figures["pm_src_deg"] == pytest.approx([src_margin], abs=0.5)
    assert figures["pm_snk_deg"] == pytest.approx([snk_margin], abs=0.5)
    assert figures["crossover_src_khz"][0] == pytest.approx(src_unity / 1e3, rel=0.02)
    assert figures["crossover_snk_khz"][0] == pytest.approx(snk_unity / 1e3, rel=0.02)
    assert figures["bus_error_src_mv"] == pytest.approx([5.6], abs=0.01)
    assert figures["bus_error_snk_mv"] == pytest.approx([5.7], abs=0.01)
    assert figures["drive_src_mv"] == pytest.approx([236])


@pytest.mark.parametrize("settings", [
    {"src_current": 1.88e-3},
    {"snk_current": 2.12e-3},
    {"src_fire": 0.3},
    {"snk_tail": 1.1},
    {"snk_sign": -1},
    {"src_gain": 0.5},
])
def test_buffer_loop_fails_without_either_figure(tmp_path, monkeypatch, capsys, settings):
    write_buffer_loop(tmp_path, **settings)
    status, printed = run_buffer_loop(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert printed.out == ""


def test_buffer_loop_names_both_failing_sides(tmp_path, monkeypatch, capsys):
    write_buffer_loop(tmp_path, src_current=1e-3, snk_tail=1.2)
    status, printed = run_buffer_loop(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "src loop: device at 1.0000 mA" in printed.err
    assert "snk loop: buffer tail switched off" in printed.err


def test_buffer_loop_reports_a_loop_that_never_reaches_unity(tmp_path, monkeypatch, capsys):
    write_buffer_loop(tmp_path, src_gain=0.33)
    status, printed = run_buffer_loop(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "src loop: loop gain never crosses unity, gain 0.33" in printed.err


@pytest.mark.parametrize("change", ["no_table", "no_probe", "garbled"])
def test_buffer_loop_fails_on_bad_input(tmp_path, monkeypatch, capsys, change):
    write_buffer_loop(tmp_path)
    path = tmp_path / "snk_ac.txt"
    if change == "no_table":
        os.remove(path)
    if change == "no_probe":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    if change == "garbled":
        with open(path, "a") as handle:
            handle.write("1e8 0.5 nan 2e-3 0.37 1.2 0 2e-3 1.2 1e-7 0.236 0.3054 0.2997\n")
    status, printed = run_buffer_loop(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert printed.out == ""


# Codes

def test_code_steps_known_answer():
    edges = {code: (0.375 + 0.02 * code, 0.425 + 0.02 * code) for code in range(16)}
    edges[7] = (edges[7][0] + 0.004, edges[7][1])
    smallest, largest = measure.code_steps(edges)
    assert smallest == pytest.approx(0.016)
    assert largest == pytest.approx(0.024)


def test_code_steps_reject_a_missing_code():
    edges = {code: (0.375 + 0.02 * code, 0.425 + 0.02 * code) for code in range(15)}
    with pytest.raises(measure.MeasureError):
        measure.code_steps(edges)


def test_codes_bench_reads_a_table_for_each_code(tmp_path, monkeypatch, capsys):
    for code in range(16):
        vset = 0.4 + 0.02 * code
        write_table(tmp_path / f"codes_{code}.txt", window_sweep(vset, vset - 0.025, vset + 0.025))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "codes"]) == 0
    printed = capsys.readouterr().out
    assert "step_min_mv = 20" in printed or "step_min_mv = 19.99" in printed
    os.remove(tmp_path / "codes_9.txt")
    assert measure.main(["measure.py", "codes"]) == 1


# Tables

def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_read_table_rejects_garbled_row(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 0.5\n1e-9 garbage\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_read_table_rejects_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(out) mp_a\n0 0.5 0\n1e-9 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_burst_bench_fails_without_its_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "burst"]) == 1
    assert capsys.readouterr().out == ""


# Detector direction

def detect_run(source_fires=(2.05e-6,), sink_fires=(10.05e-6,), fall_mv=60, rise_mv=60,
               release_at=0.0, vdd=1.2):
    """The detect deck's rail, with each path high for 500 ns from each given time."""
    time = np.linspace(0, 13e-6, 13001)
    rail = np.full_like(time, 0.56)
    rail[(time >= 2.1e-6) & (time < 5e-6)] -= fall_mv * 1e-3
    rail[time >= 10.1e-6] += rise_mv * 1e-3
    run = {"time": time, "v(out)": rail, "vdd_v": np.full_like(time, vdd),
           "release_v": np.where(time >= release_at, vdd, 0.0)}
    for path, fires in (("src", source_fires), ("snk", sink_fires)):
        logic = np.zeros_like(time)
        for start in fires:
            logic[(time >= start) & (time < start + 500e-9)] = vdd
        run[f"fire_{path}_v"] = logic
    return run


def detect_figures(folder, monkeypatch, capsys, run):
    write_table(folder / "detect.txt", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure.py", "detect"]) == 0
    printed = capsys.readouterr().out
    return tuple(int(printed.split(f"{name} = ")[1].split()[0])
                 for name in ("missed_fires", "wrong_fires", "late_fires"))


def test_detect_known_answer(tmp_path, monkeypatch, capsys):
    assert detect_figures(tmp_path, monkeypatch, capsys, detect_run()) == (0, 0, 0)


@pytest.mark.parametrize("source_fires, sink_fires, missed, wrong, late", [
    ((), (10.05e-6,), 1, 0, 0),
    ((2.05e-6,), (), 1, 0, 0),
    ((), (), 2, 0, 0),
    ((2.05e-6, 3.0e-6), (10.05e-6, 11.0e-6), 0, 0, 0),
    ((3.0e-6,), (10.05e-6,), 0, 0, 1),
    ((2.05e-6,), (12.4e-6,), 0, 0, 1),
    ((3.0e-6,), (10.4e-6, 12.4e-6), 0, 0, 1),
    ((2.05e-6, 10.05e-6), (10.05e-6,), 0, 1, 0),
    ((2.05e-6,), (2.05e-6, 5.2e-6, 10.05e-6), 0, 2, 0),
    ((1.0e-6, 2.05e-6), (10.05e-6,), 0, 1, 0),
    ((10.05e-6,), (2.05e-6,), 2, 2, 0),
    ((2.05e-6, 10.05e-6, 11.0e-6, 12.0e-6), (5.2e-6, 10.05e-6), 0, 4, 0),
])
def test_detect_counts_each_window(tmp_path, monkeypatch, capsys,
                                   source_fires, sink_fires, missed, wrong, late):
    run = detect_run(source_fires, sink_fires)
    assert detect_figures(tmp_path, monkeypatch, capsys, run) == (missed, wrong, late)


def test_detect_counts_a_path_high_once_armed(tmp_path, monkeypatch, capsys):
    run = detect_run(release_at=1.0e-6)
    run["fire_snk_v"][run["time"] < 1.6e-6] = 1.2
    assert detect_figures(tmp_path, monkeypatch, capsys, run) == (0, 1, 0)


@pytest.mark.parametrize("change", ["no_table", "no_sink_column", "garbled", "never_armed",
                                    "late_arming", "no_fall", "no_rise", "short_run"])
def test_detect_bench_fails_on_bad_input(tmp_path, monkeypatch, capsys, change):
    run = detect_run()
    if change == "no_sink_column":
        del run["fire_snk_v"]
    if change == "never_armed":
        run["release_v"] = np.zeros_like(run["time"])
    if change == "late_arming":
        run = detect_run(release_at=2.5e-6)
    if change == "no_fall":
        run = detect_run(fall_mv=20)
    if change == "no_rise":
        run = detect_run(rise_mv=-60)
    if change == "short_run":
        run = {name: values[:9000] for name, values in run.items()}
    if change != "no_table":
        write_table(tmp_path / "detect.txt", run)
    if change == "garbled":
        with open(tmp_path / "detect.txt", "a") as handle:
            handle.write("1.3e-05 0.62 1.2 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "detect"]) == 1
    assert capsys.readouterr().out == ""
