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


def window_sweep(vdown, vup, slope=1e-3 / 1e-3):
    """Net regulator current of a window: sourcing below, sinking above."""
    step = 0.25e-3
    rail = vdown - 0.06 + step * np.arange(round((vup - vdown + 0.12) / step) + 1)
    current = np.where(rail < vdown, (vdown - rail) * slope + 10e-6, 0.0)
    current = np.where(rail > vup, -(rail - vup) * slope - 10e-6, current)
    inside = (rail >= vdown) & (rail <= vup)
    current[inside] = 10e-6 - 20e-6 * (rail[inside] - vdown) / (vup - vdown)
    return rail, current


# Window edges

def test_edges_known_answer():
    rail, current = window_sweep(0.535, 0.585)
    vdown, vup = measure.window_edges(rail, current)
    assert vdown == pytest.approx(0.535, abs=1e-5)
    assert vup == pytest.approx(0.585, abs=1e-5)


def test_edges_independent_of_sweep_order():
    rail, current = window_sweep(0.375, 0.425)
    forward = measure.window_edges(rail, current)
    backward = measure.window_edges(rail[::-1], current[::-1])
    assert forward == pytest.approx(backward)


def test_edges_reject_swapped_sign():
    rail, current = window_sweep(0.535, 0.585)
    with pytest.raises(measure.MeasureError):
        measure.window_edges(rail, -current)


def test_edges_reject_missing_sink_edge():
    rail = np.linspace(0.5, 0.6, 101)
    current = np.where(rail < 0.535, 1e-3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.window_edges(rail, current)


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


# Start-up and loops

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


# Tables and benches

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


def test_window_bench_prints_errors(tmp_path, monkeypatch, capsys):
    rail, current = window_sweep(0.538, 0.581)
    write_table(tmp_path / "window.txt", {"v-sweep": rail, "rail_v": rail, "reg_a": current})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CODE", "8")
    assert measure.main(["measure.py", "window"]) == 0
    printed = capsys.readouterr().out
    assert "vdown_error_mv = 3" in printed
    assert "vup_error_mv = -4" in printed


def test_burst_bench_fails_without_its_tables(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "burst"]) == 1
    assert capsys.readouterr().out == ""


def test_step_down_reports_the_worse_edge(tmp_path, monkeypatch, capsys):
    rail, current = window_sweep(0.535, 0.585)
    write_table(tmp_path / "edges.txt", {"v-sweep": rail, "rail_v": rail, "reg_a": current})
    time = np.linspace(0, 10e-6, 101)
    for name, peak in (("from_dn.txt", 0.640), ("from_up.txt", 0.615)):
        out = np.where(time < 2e-6, 0.54, peak)
        write_table(tmp_path / name, {"time": time, "v(out)": out,
                                      "mp_a": 0 * time, "mn_a": 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "step_down"]) == 0
    assert "overshoot_mv = 55" in capsys.readouterr().out


def test_loop_bench_voids_an_off_current(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(3, 8, 201)
    loop = 5e5 / (1j * frequency)
    for side in ("src", "snk"):
        write_table(tmp_path / f"{side}_ac.txt", {"frequency": frequency,
                                                  "loop_re": loop.real, "loop_im": loop.imag})
    write_table(tmp_path / "src_op.txt", {"iset": [1e-3], "mp_a": [1.001e-3],
                                          "mn_a": [0.0], "fire_v": [0.0]})
    write_table(tmp_path / "snk_op.txt", {"iset": [1e-3], "mp_a": [0.0],
                                          "mn_a": [0.9e-3], "fire_v": [0.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("pm_deg") == 1
    assert "pm_deg = 90" in printed
