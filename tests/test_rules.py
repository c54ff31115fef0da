"""Layout rule script tests"""

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, top="ldo_core", dbu=0.001):
    """Write a layout of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for spec, x1, y1, x2, y2 in shapes:
        index = layout.layer(*spec)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def device(x=0.0, y=0.0):
    """An N+ area with a substrate tie 5 um to its right and a Metal1 strap."""
    return [
        (ACTIV, x, y, x + 2, y + 2),
        (ACTIV, x + 7, y, x + 8, y + 2),
        (PSD, x + 6.8, y - 0.2, x + 8.2, y + 2.2),
        (METAL1, x, y + 3, x + 8, y + 3.2),
    ]


def run(path, top="ldo_core"):
    print(f"running rules on {os.path.basename(path)}")
    result = subprocess.run([sys.executable, SCRIPT, path, top],
                            capture_output=True, text=True, timeout=120)
    return result


def counts(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^  (\S+(?: Metal\d| TopMetal2)?)\s+(\d+)$", line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def failing(result):
    return {label: count for label, count in counts(result.stdout).items() if count}


# Clean layout

def test_clean(tmp_path):
    result = run(draw(tmp_path / "clean.gds", device()))
    assert result.returncode == 0, result.stdout + result.stderr
    found = counts(result.stdout)
    assert found["LU.b"] == 0
    assert found["M1.e Metal1"] == 0
    assert found["TM2.bR TopMetal2"] == 0
    assert "clean: 0 violations" in result.stdout


# LU.b

def test_tie_too_far(tmp_path):
    shapes = device() + [(ACTIV, 40, 0, 42, 2)]
    result = run(draw(tmp_path / "far.gds", shapes))
    assert result.returncode == 1
    assert failing(result) == {"LU.b": 1}
    assert "N+ at (40.000, 0.000) to (42.000, 2.000) um" in result.stdout
    # the tie's right edge is at 8 um, so the far corner lies 34 um off
    assert "farthest corner 34.000 um" in result.stdout


def test_tie_just_within_reach(tmp_path):
    shapes = device() + [(ACTIV, 26, 0, 27.9, 2)]
    result = run(draw(tmp_path / "near.gds", shapes))
    assert result.returncode == 0, result.stdout


def test_part_beyond_reach(tmp_path):
    shapes = device() + [(ACTIV, 20, 0, 33, 2)]
    result = run(draw(tmp_path / "long.gds", shapes))
    assert result.returncode == 1
    assert "N+ at (28.000, 0.000) to (33.000, 2.000) um" in result.stdout


def test_nplus_in_well_needs_no_tie(tmp_path):
    shapes = device() + [(ACTIV, 40, 0, 42, 2), (NWELL, 39, -1, 43, 3)]
    result = run(draw(tmp_path / "well.gds", shapes))
    assert result.returncode == 0, result.stdout


def test_nearer_tie_counts_in_either_order(tmp_path):
    nplus = (ACTIV, 0, 0, 2, 2)
    near = [(ACTIV, 15, 0, 16, 2), (PSD, 14.8, -0.2, 16.2, 2.2)]
    far = [(ACTIV, 70, 0, 71, 2), (PSD, 69.8, -0.2, 71.2, 2.2)]
    strap = (METAL1, 0, 3, 8, 3.2)
    for name, shapes in (("near_first", [nplus, strap] + near + far),
                         ("far_first", [nplus, strap] + far + near)):
        result = run(draw(tmp_path / f"{name}.gds", shapes))
        assert result.returncode == 0, result.stdout
    for name, shapes in (("near_first_far", [(ACTIV, 38, 0, 40, 2), strap] + near + far),
                         ("far_first_far", [(ACTIV, 38, 0, 40, 2), strap] + far + near)):
        result = run(draw(tmp_path / f"{name}.gds", shapes))
        assert result.returncode == 1
        assert "farthest corner 24.000 um" in result.stdout


def test_no_tie_at_all(tmp_path):
    shapes = [(ACTIV, 0, 0, 2, 2), (METAL1, 0, 3, 8, 3.2)]
    result = run(draw(tmp_path / "untied.gds", shapes))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# Wide-line spacing

def test_metal1_wide_too_close(tmp_path):
    shapes = device() + [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.7, 10, 0.9, 12)]
    result = run(draw(tmp_path / "m1.gds", shapes))
    assert result.returncode == 1
    assert failing(result) == {"M1.e Metal1": 1}
    assert "space 0.200 um at (0.500, 10.000) to (0.700, 12.000) um" in result.stdout


def test_metal1_limits(tmp_path):
    cases = {
        "spaced": [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.72, 10, 0.9, 12)],
        "narrow": [(METAL1, 0, 10, 0.3, 12), (METAL1, 0.5, 10, 0.7, 12)],
        "short": [(METAL1, 0, 10, 0.5, 11), (METAL1, 0.7, 10, 0.9, 11)],
    }
    for name, lines in cases.items():
        result = run(draw(tmp_path / f"{name}.gds", device() + lines))
        assert result.returncode == 0, name + result.stdout


def test_neighbours_on_both_sides(tmp_path):
    shapes = device() + [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.7, 10, 0.9, 12),
                         (METAL1, -0.4, 10, -0.2, 12)]
    result = run(draw(tmp_path / "both.gds", shapes))
    assert failing(result) == {"M1.e Metal1": 2}


def test_metal2_wide_too_close(tmp_path):
    shapes = device() + [(METAL2, 0, 10, 0.4, 12), (METAL2, 0.63, 10, 0.83, 12)]
    result = run(draw(tmp_path / "m2.gds", shapes))
    assert result.returncode == 1
    assert failing(result) == {"Mn.e Metal2": 1}
    assert "space 0.230 um" in result.stdout


def test_metal2_limits(tmp_path):
    cases = {
        "spaced": [(METAL2, 0, 10, 0.4, 12), (METAL2, 0.64, 10, 0.84, 12)],
        "narrow": [(METAL2, 0, 10, 0.39, 12), (METAL2, 0.59, 10, 0.79, 12)],
    }
    for name, lines in cases.items():
        result = run(draw(tmp_path / f"{name}.gds", device() + lines))
        assert result.returncode == 0, name + result.stdout


def test_very_wide_too_close(tmp_path):
    shapes = device() + [(METAL3, 0, 10, 11, 22), (METAL3, 11.5, 10, 12, 22)]
    result = run(draw(tmp_path / "m3.gds", shapes))
    assert result.returncode == 1
    assert failing(result) == {"Mn.f Metal3": 1}
    assert "space 0.500 um" in result.stdout


def test_very_wide_limits(tmp_path):
    cases = {
        "spaced": [(METAL3, 0, 10, 11, 22), (METAL3, 11.6, 10, 12, 22)],
        "short": [(METAL3, 0, 10, 11, 20), (METAL3, 11.5, 10, 12, 20)],
    }
    for name, lines in cases.items():
        result = run(draw(tmp_path / f"{name}.gds", device() + lines))
        assert result.returncode == 0, name + result.stdout


def test_topmetal2_too_close(tmp_path):
    shapes = device() + [(TOPMETAL2, 0, 10, 6, 70), (TOPMETAL2, 10.5, 10, 16, 70)]
    result = run(draw(tmp_path / "tm2.gds", shapes))
    assert result.returncode == 1
    assert failing(result) == {"TM2.bR TopMetal2": 1}
    assert "space 4.500 um" in result.stdout


def test_topmetal2_limits(tmp_path):
    cases = {
        "spaced": [(TOPMETAL2, 0, 10, 6, 70), (TOPMETAL2, 11, 10, 17, 70)],
        "short": [(TOPMETAL2, 0, 10, 6, 60), (TOPMETAL2, 10.5, 10, 16, 60)],
    }
    for name, lines in cases.items():
        result = run(draw(tmp_path / f"{name}.gds", device() + lines))
        assert result.returncode == 0, name + result.stdout


def test_places_follow_the_database_unit(tmp_path):
    shapes = device() + [(METAL1, 0, 10, 0.5, 12), (METAL1, 0.7, 10, 0.9, 12)]
    result = run(draw(tmp_path / "dbu.gds", shapes, dbu=0.0005))
    assert "space 0.200 um at (0.500, 10.000) to (0.700, 12.000) um" in result.stdout


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_core")
    wide = layout.create_cell("wide")
    wide.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 2))
    narrow = layout.create_cell("narrow")
    narrow.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.2, 2))
    for spec, x1, y1, x2, y2 in device():
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    for cell, x in ((wide, 0.0), (narrow, 0.7), (wide, 20.0), (narrow, 20.7)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 10))))
    path = str(tmp_path / "hier.gds")
    layout.write(path)
    result = run(path)
    assert failing(result) == {"M1.e Metal1": 2}
    assert "(20.500, 10.000) to (20.700, 12.000) um" in result.stdout


# Inputs that cannot be measured

def test_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = run(str(path))
    assert result.returncode == 2


def test_missing_top_cell(tmp_path):
    result = run(draw(tmp_path / "other.gds", device(), top="other"))
    assert result.returncode == 2
    assert "no cell ldo_core" in result.stderr


def test_no_activ(tmp_path):
    result = run(draw(tmp_path / "metal.gds", [(METAL1, 0, 0, 1, 1)]))
    assert result.returncode == 2
    assert "no Activ" in result.stderr


def test_no_metal(tmp_path):
    shapes = [shape for shape in device() if shape[0] != METAL1]
    result = run(draw(tmp_path / "bare.gds", shapes))
    assert result.returncode == 2
    assert "no Metal1 to TopMetal2" in result.stderr
