#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# rule, layer, GDS layer, width above, run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Mn.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Mn.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    cell = layout.cell(top_name) if layout.has_cell(top_name) else None
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {top_name} in {path} (top cells: {tops})")
    return layout, cell


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


def circle(radius):
    # Inscribe the polygon so that its flats fall short of the radius, never beyond.
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(int(math.floor(radius * math.cos(angle))),
                               int(math.floor(radius * math.sin(angle)))))
    return db.Polygon(points)


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    share = 0.0
    if length2 > 0:
        share = max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length2))
    return math.hypot(point.x - ax - share * dx, point.y - ay - share * dy)


def farthest_corner(piece, tie_edges):
    return max(min(segment_distance(point, edge) for edge in tie_edges)
               for point in piece.each_point_hull())


def tie_reach(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}, so LU.b cannot be measured")

    # derive N+ areas and ties outside the wells
    extent = db.Region(cell.bbox().enlarged(1, 1))
    substrate = extent - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & substrate
    ties = (activ & psd) & substrate
    ties.merge()

    # keep what lies beyond reach of every tie
    if ties.is_empty():
        beyond = nplus
    else:
        reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM)))
        beyond = nplus - reach
    beyond.merge()

    found = []
    tie_edges = list(ties.edges().each())
    for piece in beyond.each():
        if not tie_edges:
            detail = "no substrate tie in the layout"
        else:
            distance = farthest_corner(piece, tie_edges) * layout.dbu
            detail = f"farthest corner {distance:.3f} um from a tie"
        found.append(f"N+ at {place(layout, piece.bbox())}, {detail}")
    return found


def wide_spacing(layout, cell, rule):
    name, layer, spec, width, run, space = rule
    metal = shapes(layout, cell, spec)
    if metal.is_empty():
        return []

    # open the metal by half the width to keep the wide parts
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Measure every edge of the metal against the wide parts without shielding.
    # The wide parts lie inside the metal, which would otherwise shield them.
    pairs = metal.separation_check(wide, to_dbu(layout, space),
                                   metrics=db.Metrics.Euclidian,
                                   min_projection=to_dbu(layout, run) + 1,
                                   shielded=False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key not in found:
            found[key] = f"space {pair.distance() * layout.dbu:.3f} um at {place(layout, box)}"
    return [found[key] for key in sorted(found)]


def check(path, top_name):
    layout, cell = load(path, top_name)
    print(f"checking {top_name} in {path}, dbu {layout.dbu} um")

    # require some metal to measure
    layers = {spec for _, _, spec, _, _, _ in SPACING_RULES}
    if all(shapes(layout, cell, spec).is_empty() for spec in layers):
        raise LayoutError(f"no Metal1 to TopMetal2 in {top_name}, so no spacing can be measured")

    counts = []
    print(f"LU.b: N+ outside a well within {TIE_REACH_UM:g} um of a substrate tie")
    found = tie_reach(layout, cell)
    for line in found:
        print(f"  LU.b {line}")
    counts.append(("LU.b", len(found)))

    for rule in SPACING_RULES:
        name, layer, _, width, run, space = rule
        label = f"{name} {layer}"
        print(f"{label}: {space:g} um beside lines wider than {width:g} um over runs above {run:g} um")
        found = wide_spacing(layout, cell, rule)
        for line in found:
            print(f"  {label} {line}")
        counts.append((label, len(found)))
    return counts


def main(argv):
    parser = argparse.ArgumentParser(description="Latch-up tie reach and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    total = sum(count for _, count in counts)
    print("violations per rule:")
    for label, count in counts:
        print(f"  {label:16s} {count}")
    print(f"{'clean' if total == 0 else 'failed'}: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
