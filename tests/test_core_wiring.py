"""Core wiring generator tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import core_wiring  # noqa: E402

SCHEMATIC = """* core
.subckt ldo_core vdd vss out gate
XA vdd vss gate mid half
XM out mid vss vss sg13_lv_nmos w=1u l=1u
.ends ldo_core
.subckt half vdd vss in net
XP net in vdd vdd sg13_lv_pmos w=1u l=1u
XN net in inner vss sg13_lv_nmos w=1u l=1u
XR inner vss vss rhigh w=1u l=1u
.ends half
"""

EXTRACTED = """* ldo_core, extracted
.subckt ldo_core vdd vss out gate
X0 out mid vss vss sg13_lv_nmos w=1u l=1u
Cw0 mid vss 10f
Cw1 mid gate 2f
Cw2 xa_inner vdd 3f
Cw3 net_1_2 mid 5f
.ends
"""


def generate(tmp_path, extracted=EXTRACTED, stdcell=""):
    """Run the generator on a two-level schematic and return its capacitors."""
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "core.sp").write_text(SCHEMATIC)
    (tmp_path / "cells.spice").write_text(stdcell)
    (tmp_path / "extracted.spice").write_text(extracted)
    output = folder / "core_wiring.sp"
    core_wiring.main(str(tmp_path / "extracted.spice"), str(output), str(folder), str(tmp_path / "cells.spice"))
    values = {}
    for line in output.read_text().splitlines():
        if line.startswith("CW"):
            _, net, ground, value = line.split()
            assert ground == "vss"
            assert value.startswith("{wiring*") and value.endswith("f}")
            values[net] = float(value[len("{wiring*"):-2])
    return values


def test_sums_each_net_to_vss(tmp_path):
    values = generate(tmp_path)
    assert values["xcore.mid"] == pytest.approx(17.0)
    assert values["gate"] == pytest.approx(2.0)
    assert values["xcore.xa.inner"] == pytest.approx(3.0)


def test_skips_supplies_and_drawn_only_nets(tmp_path):
    values = generate(tmp_path)
    assert set(values) == {"xcore.mid", "gate", "xcore.xa.inner"}


def test_ambiguous_net_fails(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "core.sp").write_text(SCHEMATIC.replace(".ends ldo_core", "XM2 out xa_inner vss vss sg13_lv_nmos\n.ends ldo_core"))
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    with pytest.raises(core_wiring.WiringError):
        core_wiring.main(str(tmp_path / "extracted.spice"), str(folder / "core_wiring.sp"), str(folder),
                         str(tmp_path / "cells.spice"))


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(core_wiring.WiringError):
        generate(tmp_path, EXTRACTED.replace("Cw1 mid gate 2f", "Cw1 mid gate"))


def test_no_capacitor_fails(tmp_path):
    with pytest.raises(core_wiring.WiringError):
        generate(tmp_path, "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        core_wiring.main(str(tmp_path / "none.spice"), str(tmp_path / "w.sp"), str(tmp_path), str(tmp_path / "x"))
