#!/usr/bin/env python3
"""Core wiring capacitance on the schematic's nets

Reads the drawn core's extracted netlist and writes each schematic net's
wiring capacitance as one capacitor to vss, so that the top level and the
loop bench carry the drawn core's wiring while the sign-off simulates the
core's schematic. A coupling capacitor is counted in full on both of its
nets. Kept as coupling capacitors, they changed the pivoting enough that
operating points which converge on the schematic no longer did.

    python3 tools/core_wiring.py build/extracted/ldo_core.spice spice/core_wiring.sp
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TOP = "ldo_core"
INSTANCE = "xcore"
SUPPLIES = {"vdd", "vddp", "vss", "vssp"}


class WiringError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise WiringError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def read_subcircuits(paths):
    """Each subcircuit's ports and instances (name, nodes, cell)."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = cells.setdefault(words[1].lower(), {"ports": ports, "instances": []})
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                plain = [w.lower() for w in words[1:] if "=" not in w]
                current["instances"].append((head, plain[:-1], plain[-1]))
    return cells


def hierarchical_nets(cells, cell, prefix, nets):
    """Every net below a cell, by its flat name, as a hierarchical name."""
    ports = set(cells[cell]["ports"])
    for name, nodes, child in cells[cell]["instances"]:
        for node in nodes:
            if node not in ports:
                nets.setdefault((prefix + node).replace(".", "_"), set()).add(prefix + node)
        if child in cells:
            inner = cells[child]
            if len(inner["ports"]) != len(nodes):
                raise WiringError(f"{prefix}{name}: {len(nodes)} nodes for {child}'s {len(inner['ports'])} ports")
            hierarchical_nets(cells, child, prefix + name + ".", nets)
    return nets


def farads(text):
    """A SPICE capacitance, plain or with a scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise WiringError(f"unreadable capacitance {text}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]


def read_capacitors(path):
    """Wiring capacitors of the extracted netlist, as (net, net, farads)."""
    capacitors = []
    inside = False
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == TOP:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"{path}: unreadable capacitor: {line}")
            capacitors.append((words[1].lower(), words[2].lower(), farads(words[3])))
    if not capacitors:
        raise WiringError(f"{path}: no capacitor in {TOP}")
    return capacitors


def main(extracted, output, schematics=os.path.join(ROOT, "spice"), stdcell=STDCELL):
    sources = [os.path.join(schematics, name) for name in sorted(os.listdir(schematics))
               if name.endswith(".sp") and name != os.path.basename(output)]
    cells = read_subcircuits(sources + [stdcell])
    if TOP not in cells:
        raise WiringError(f"no subcircuit {TOP} in spice/")
    ports = cells[TOP]["ports"]
    nets = hierarchical_nets(cells, TOP, "", {})
    for port in ports:
        nets[port] = {port}

    # map each extracted net onto one schematic net
    def schematic(net):
        names = nets.get(net)
        if names is None:
            return None
        if len(names) > 1:
            raise WiringError(f"extracted net {net} matches {sorted(names)}")
        name = next(iter(names))
        return name if name in ports else f"{INSTANCE}.{name}"

    lumped = {}
    unmapped = 0.0
    total = 0.0
    for first, second, value in read_capacitors(extracted):
        total += value
        names = [schematic(first), schematic(second)]
        if None in names:
            unmapped += value
        for name in names:
            if name is not None and name not in SUPPLIES:
                lumped[name] = lumped.get(name, 0.0) + value

    # write one capacitor a net
    with open(output, "w") as handle:
        handle.write("* Generated by tools/core_wiring.py from the drawn core's extraction, do not edit\n")
        handle.write(f"* {sum(lumped.values()) * 1e15:.0f} fF on the schematic's nets; "
                     f"{unmapped * 1e15:.0f} fF touch drawn nets that the schematic does not have\n")
        for index, (name, value) in enumerate(sorted(lumped.items())):
            handle.write(f"CW{index} {name} vss {{wiring*{value * 1e15:.4g}f}}\n")
    print(f"wrote {output}: {len(lumped)} nets, {sum(lumped.values()) * 1e15:.0f} fF "
          f"from {total * 1e15:.0f} fF of wiring")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, WiringError) as error:
        sys.exit(f"core_wiring: {error}")
