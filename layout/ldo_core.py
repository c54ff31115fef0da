# Regulator core layout

import os
import sys

import klayout.db as db

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
OUTPUT = os.environ.get("LDO_CORE_GDS", "build/layout/ldo_core.gds")
BLOCK = os.environ.get("LDO_BLOCK", "")

layout = db.Layout()
layout.dbu = 0.001

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {level: layout.layer(LAYERS[name][0], 25) for level, name in
        [(1, "Metal1"), (2, "Metal2"), (3, "Metal3"), (4, "Metal4"),
         (5, "Metal5"), (6, "TopMetal1")]}

# metal levels: 0 poly, 1 to 5 Metal1 to Metal5, 6 TopMetal1
METAL = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"]
CUT_SIZE = [0.16, 0.19, 0.19, 0.19, 0.19, 0.42]
CUT_SPACE = [0.20, 0.29, 0.29, 0.29, 0.29, 0.42]
# enclosure of a cut by the level below and above it, (narrow side, wide side)
BELOW = [(0.07, 0.07), (0.01, 0.05), (0.005, 0.05), (0.005, 0.05), (0.005, 0.05), (0.1, 0.1)]
ABOVE = [(0.0, 0.05), (0.005, 0.05), (0.005, 0.05), (0.005, 0.05), (0.005, 0.05), (0.42, 0.42)]

TRACK_PITCH = 0.56
TRACK_WIDTH = 0.30
WIRE_WIDTH = 0.2
CHANNEL_MARGIN = 0.9
RISER_PITCH = 0.8
RISER_WIDTH = 0.3


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                             snap(max(x0, x1)), snap(max(y0, y1))))


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight wire between two points, horizontal or vertical."""
    half = width / 2
    if abs(y0 - y1) < 1e-6:
        box(cell, layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    elif abs(x0 - x1) < 1e-6:
        box(cell, layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    else:
        raise ValueError(f"wire not straight: {x0},{y0} to {x1},{y1}")


def via(cell, x, y, low, high, columns=1, rows=1, along="y", slim=False):
    """Via stack from level low to level high, centred on (x, y).

    The pads are narrow across the direction `along` so that they fit on a
    minimum-width wire running that way; levels in the middle of a stack get
    square pads large enough for the minimum area.
    """
    for level in range(low, high):
        size, space = CUT_SIZE[level], CUT_SPACE[level]
        if columns * rows < 9 and level > 0:
            space = 0.22 if level < 5 else 0.42
        if level == 0:
            space = 0.18 if columns <= 4 and rows <= 4 else 0.20
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + column * (size + space)
                cy = y - height / 2 + row * (size + space)
                box(cell, CUT[level], cx, cy, cx + size, cy + size)
        for metal, enclosure in ((level, BELOW[level]), (level + 1, ABOVE[level])):
            narrow, wide = enclosure
            ex, ey = (narrow, wide) if along == "y" else (wide, narrow)
            pad_w, pad_h = width + 2 * ex, height + 2 * ey
            if slim and metal < high and metal >= 2:
                pad_h = max(pad_h, 0.72)
            elif low < metal < high:
                pad_w, pad_h = max(pad_w, 0.38), max(pad_h, 0.38)
            box(cell, METAL[metal], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def pin(cell, level, x, y, net):
    """Label a net on a metal level at (x, y)."""
    cell.shapes(TEXT[level]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} {params} was refused")
    return cell


def shapes_of(cell, layer):
    boxes = set()
    for item in cell.begin_shapes_rec(LAYER[layer]):
        shape = item.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            b = shape.bbox().transformed(item.trans()).to_dtype(layout.dbu)
            boxes.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(boxes)


def um(text):
    return float(str(text).rstrip("u"))


# Standard cells, read once from the kit
stdcell_source = db.Layout()
stdcell_source.read(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
STDCELL = {}

# pin via positions in each cell, and the side that the pin leaves by
STDCELL_PINS = {
    "sg13g2_inv_1": {"A": (0.48, 1.685, "up"), "Y": (0.97, 1.69, "up")},
    "sg13g2_buf_1": {"A": (0.48, 2.095, "up"), "X": (1.45, 2.5, "up")},
    "sg13g2_and3_1": {"A": (1.405, 0.78, "down"), "B": (1.3, 1.69, "up"),
                      "C": (1.91, 1.69, "up"), "X": (2.75, 1.2, "up")},
    "sg13g2_nand2_1": {"A": (1.435, 1.685, "up"), "B": (0.475, 1.685, "up"), "Y": (0.96, 2.6, "up")},
    "sg13g2_nor2_1": {"A": (0.515, 1.685, "up"), "B": (1.41, 1.685, "down"), "Y": (1.41, 2.75, "up")},
}
STDCELL_WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_buf_1": 1.92, "sg13g2_and3_1": 3.36,
                 "sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92}
STDCELL_HEIGHT = 3.78


def stdcell(name):
    if name not in STDCELL:
        target = layout.create_cell(name)
        target.copy_tree(stdcell_source.cell(name))
        # Drop the cell's own pin texts, because the flattened core would
        # otherwise join every A, Y, VDD and VSS by name.
        for layer in layout.layer_indexes():
            if layout.get_info(layer).datatype == 25:
                target.shapes(layer).clear()
        STDCELL[name] = target
    return STDCELL[name]


def well_tie(size):
    cell = layout.create_cell("well_tie")
    box(cell, "Activ", 0, 0, size, size)
    box(cell, "NWell", -0.31, -0.31, size + 0.31, size + 0.31)
    for cx in (size / 2 - 0.17, size / 2 + 0.17):
        for cy in (size / 2 - 0.17, size / 2 + 0.17):
            box(cell, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(cell, "Metal1", 0.1, 0.1, size - 0.1, size - 0.1)
    return cell


# Items of a row. Each returns its extent about the row's baseline and draws
# itself at (x, y), returning its exits as (net, x, y, side).

class Mos:
    """One transistor, or one unit of a matched group, with its three bars.

    The source strips are joined by a Metal1 bar on the source side, the
    drain strips by a Metal2 bar across the channel, and the gates by a poly
    bar with a Metal1 strap on the gate side. A PMOS is flipped so that its
    source faces the supply channel above it.
    """

    def __init__(self, kind, drain, gate, source, w, l, ng=1, drain_side=None, exit_at=None):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source
        self.w, self.l, self.ng = w, l, ng
        self.flip = kind == "p"
        self.drain_side = drain_side or ("down" if self.flip else "up")
        self.cell = pcell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=ng)
        activ = shapes_of(self.cell, "Activ")
        self.activ = (min(b[0] for b in activ), min(b[1] for b in activ),
                      max(b[2] for b in activ), max(b[3] for b in activ))
        self.strips = sorted({(b[0] + b[2]) / 2 for b in shapes_of(self.cell, "Metal1")})
        self.gates = sorted({(b[0], b[2]) for b in shapes_of(self.cell, "GatPoly")})
        self.top = self.activ[3]
        self.width = self.activ[2] - self.activ[0]
        self.exit_at = exit_at

    def extent(self):
        low, high = -0.65, self.top + 0.65
        return (-high, -low) if self.flip else (low, high)

    def span(self):
        return (self.activ[0] - 0.35, self.activ[2] + 0.35)

    def draw(self, cell, x, y):
        sign = -1 if self.flip else 1
        trans = db.DTrans(db.DTrans.M0 if self.flip else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        cell.insert(db.DCellInstArray(self.cell.cell_index(), trans))

        def Y(v):
            return y + sign * v

        def X(v):
            return x + v

        top = self.top
        sources = self.strips[0::2]
        drains = self.strips[1::2]
        exits = []

        # source bar
        for s in sources:
            box(cell, "Metal1", X(s - 0.08), Y(0.05), X(s + 0.08), Y(-0.30))
        box(cell, "Metal1", X(sources[0] - 0.15), Y(-0.30), X(sources[-1] + 0.15), Y(-0.60))
        via(cell, X(sources[0]), Y(-0.45), 1, 2)
        exits.append((self.source, X(sources[0]), Y(-0.45), "up" if self.flip else "down"))

        # drain bar
        mid = Y(top / 2)
        for d in drains:
            via(cell, X(d), mid, 1, 2, along="x")
            box(cell, "Metal1", X(d - 0.145), mid - 0.16, X(d + 0.145), mid + 0.16)
        if len(drains) > 1:
            box(cell, "Metal2", X(drains[0]), mid - 0.145, X(drains[-1]), mid + 0.145)
        drain_x = drains[-1] if self.exit_at is None else drains[self.exit_at]
        exits.append((self.drain, X(drain_x), mid, self.drain_side))

        # gate bar
        left = min(self.gates[0][0], sources[0] - 0.15)
        right = self.gates[-1][1]
        for g0, g1 in self.gates:
            box(cell, "GatPoly", X(g0), Y(top - 0.05), X(g1), Y(top + 0.60))
        box(cell, "GatPoly", X(left), Y(top + 0.30), X(right), Y(top + 0.60))
        count = max(1, int((right - left - 0.14 - 0.16) / 0.40) + 1)
        first = left + 0.15
        last = first + (count - 1) * 0.40
        for k in range(count):
            cx = first + k * 0.40
            box(cell, "Cont", X(cx - 0.08), Y(top + 0.37), X(cx + 0.08), Y(top + 0.53))
        box(cell, "Metal1", X(first - 0.13), Y(top + 0.32), X(max(last + 0.13, first + 0.23)), Y(top + 0.58))
        via(cell, X(first), Y(top + 0.45), 1, 2)
        exits.append((self.gate, X(first), Y(top + 0.45), "down" if self.flip else "up"))
        return exits


class Tap:
    """Well or substrate tie.

    A substrate tie is the kit's ptap1. A well tie is drawn here as bare
    active with contacts, because ntap1 brings its own nBuLay, and its union
    with the nBuLay that the DRC deck derives under a wide well breaks NBL.a.
    """

    def __init__(self, kind, net, size=1.0, side=None):
        self.kind, self.net, self.size = kind, net, size
        if kind == "p":
            self.cell = pcell("ptap1", w=f"{size}u", l=f"{size}u")
        else:
            self.cell = layout.cell("well_tie") or well_tie(size)
        self.side = side or ("up" if kind == "n" else "down")
        self.width = size

    def extent(self):
        return (-self.size, 0.0) if self.kind == "n" else (0.0, self.size)

    def span(self):
        return (-0.3, self.size + 0.3)

    def draw(self, cell, x, y):
        # an ntap lines up with the flipped PMOS below its row's baseline
        if self.kind == "n":
            y -= self.size
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        via(cell, x + self.size / 2, y + self.size / 2, 1, 2)
        return [(self.net, x + self.size / 2, y + self.size / 2, self.side)]


class Std:
    """Kit standard cell; nets maps its pins, with VDD and VSS."""

    def __init__(self, name, nets):
        self.name, self.nets = name, nets
        self.cell = stdcell(name)
        self.width = STDCELL_WIDTH[name]

    def extent(self):
        return (-0.22, STDCELL_HEIGHT + 0.22)

    def span(self):
        return (-1.0, self.width + 1.0)

    def draw(self, cell, x, y):
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        exits = []
        for name, (px, py, side) in STDCELL_PINS[self.name].items():
            via(cell, x + px, y + py, 1, 2)
            exits.append((self.nets[name], x + px, y + py, side))

        # rail ties beyond both ends
        for rail, ry, side in (("VDD", STDCELL_HEIGHT, "up"), ("VSS", 0.0, "down")):
            box(cell, "Metal1", x - 0.8, y + ry - 0.22, x + self.width + 0.8, y + ry + 0.22)
            for rx in (x - 0.5, x + self.width + 0.5):
                via(cell, rx, y + ry, 1, 2)
                exits.append((self.nets[rail], rx, y + ry, side))
        return exits


class Chain:
    """Series rhigh segments standing side by side, joined top and bottom in turn.

    segments is a list of (net_a, net_b, length); a named node between two
    segments is brought out when it is listed in taps.
    """

    def __init__(self, segments, width=0.5, pitch=0.86, taps=(), well=None):
        self.segments, self.width, self.pitch, self.taps, self.well = segments, width, pitch, taps, well
        self.cells = [pcell("rhigh", w=f"{width}u", l=f"{length}u") for _, _, length in segments]
        self.length = max(length for _, _, length in segments)

    def extent(self):
        return (-0.65, self.length + 0.65)

    def span(self):
        return (-0.4, (len(self.segments) - 1) * self.pitch + self.width + (2.8 if self.well else 0.4))

    def draw(self, cell, x, y):
        exits = []
        heads = []
        for index, ((net_a, net_b, length), segment) in enumerate(zip(self.segments, self.cells)):
            sx = x + index * self.pitch
            # alternate the orientation so that each joint stays short
            if index % 2 == 0:
                cell.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(db.DVector(snap(sx), snap(y)))))
                heads.append(((net_a, y - 0.28, "down"), (net_b, y + length + 0.28, "up")))
            else:
                trans = db.DTrans(db.DTrans.M0, db.DVector(snap(sx), snap(y + length)))
                cell.insert(db.DCellInstArray(segment.cell_index(), trans))
                heads.append(((net_a, y + length + 0.28, "up"), (net_b, y - 0.28, "down")))
        for index, (start, end) in enumerate(heads):
            cx = x + index * self.pitch + self.width / 2
            if index == 0:
                via(cell, cx, start[1], 1, 2, along="x")
                exits.append((start[0], cx, start[1], start[2]))
            if index + 1 < len(heads):
                nx = cx + self.pitch
                box(cell, "Metal1", cx - 0.23, end[1] - 0.13, nx + 0.23, end[1] + 0.13)
                if end[0] in self.taps:
                    via(cell, (cx + nx) / 2, end[1], 1, 2, along="x")
                    exits.append((end[0], (cx + nx) / 2, end[1], end[2]))
            else:
                via(cell, cx, end[1], 1, 2, along="x")
                exits.append((end[0], cx, end[1], end[2]))
        # well under the segments, tied beside the last one
        if self.well:
            x1 = x + (len(self.segments) - 1) * self.pitch + self.width
            box(cell, "NWell", x - 1.0, y - 1.0, x1 + 2.4, y + self.length + 1.0)
            tap = Tap("n", self.well, side="down")
            cell.insert(db.DCellInstArray(tap.cell.cell_index(), db.DTrans(db.DVector(snap(x1 + 0.9), snap(y + 1.0)))))
            via(cell, x1 + 1.4, y + 1.5, 1, 2)
            exits.append((self.well, x1 + 1.4, y + 1.5, "down"))
        return exits


class Cap:
    """Kit MIM capacitor; the top plate leaves upwards, the bottom plate downwards."""

    def __init__(self, top, bottom, size):
        self.top, self.bottom, self.size = top, bottom, size
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")

    def extent(self):
        return (-1.8, self.size + 2.4)

    def span(self):
        return (-0.9, self.size + 0.9)

    def draw(self, cell, x, y):
        a = self.size
        cell.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        cx = x + a / 2

        # top plate tab
        box(cell, "TopMetal1", cx - 0.82, y + a - 1.0, cx + 0.82, y + a + 2.2)
        ty = y + a + 1.55
        via(cell, cx, ty, 5, 6)
        via(cell, cx, ty, 2, 5)

        # bottom plate tab
        box(cell, "Metal5", cx - 0.5, y - 1.5, cx + 0.5, y)
        by = y - 1.2
        via(cell, cx, by, 2, 5)
        return [(self.top, cx, ty, "up"), (self.bottom, cx, by, "down")]


class Group:
    """Matched devices drawn as units in a pattern such as 'dABBAd'.

    Each letter is one unit of the device that letters maps it to, whose
    width is split evenly among its units; d is a dummy tied to rail, and t
    a well or substrate tie on rail that keeps a long group within reach.
    """

    def __init__(self, pattern, devices, rail, gap=0.7):
        counts = {letter: pattern.count(letter) for letter in set(pattern) if letter not in "dt"}
        self.units = []
        reference = None
        for letter in pattern:
            if letter in "dt":
                self.units.append(letter)
                continue
            kind, drain, gate, source, w, l, ng = devices[letter]
            unit_w = snap(w / counts[letter])
            unit_ng = ng // counts[letter] if ng % counts[letter] == 0 else 1
            unit = Mos(kind, drain, gate, source, unit_w, l, max(1, unit_ng))
            reference = reference or (kind, unit_w, l, max(1, unit_ng))
            self.units.append(unit)
        kind, unit_w, l, unit_ng = reference
        tie = "n" if kind == "p" else "p"
        self.units = [Mos(kind, rail, rail, rail, unit_w, l, unit_ng) if unit == "d" else
                      Tap(tie, rail, side="up" if kind == "p" else "down") if unit == "t" else unit
                      for unit in self.units]
        self.gap = gap

    def extent(self):
        lows, highs = zip(*(unit.extent() for unit in self.units))
        return (min(lows), max(highs))

    def span(self):
        return (self.units[0].span()[0], self.offsets()[-1] + self.units[-1].span()[1])

    def offsets(self):
        result, position = [], 0.0
        for unit in self.units:
            result.append(position)
            position += unit.width + self.gap
        return result

    def draw(self, cell, x, y):
        exits = []
        for unit, offset in zip(self.units, self.offsets()):
            exits += unit.draw(cell, x + offset, y)
        return exits


# A block is a stack of rows, each a list of (item, x), with a wiring
# channel above, between and below them. Every exit drops on Metal2 or rises
# on Metal4 to its net's Metal3 track in the next channel, and a net with
# tracks in several channels is joined by a Metal4 riser right of the rows.

class Block:
    def __init__(self, name, rows, ports, wells=None, gaps=None, track_order=None):
        self.name = name
        self.cell = layout.create_cell(name)
        self.rows = rows
        self.ports = ports
        self.wells = wells or []
        self.gaps = gaps or {}
        self.track_order = track_order or {}
        self.tracks = {}
        self.build()

    def build(self):
        cell = self.cell
        rows = self.rows
        extents = []
        for kind, bulk, items in rows:
            lows, highs = zip(*(item.extent() for item, _ in items))
            extents.append((min(lows), max(highs)))

        # Each channel's nets must be known before the rows can be placed, so
        # every item is drawn once into a scratch cell for its exits.
        row_exits = []
        for index, (kind, bulk, items) in enumerate(rows):
            exits = []
            for item, ix in items:
                scratch = layout.create_cell("scratch")
                exits.append([(net, side) for net, _, _, side in item.draw(scratch, ix, 0.0)])
                layout.delete_cell(scratch.cell_index())
            row_exits.append(exits)

        # nets entered only from above take the upper tracks, so that few
        # Metal2 drops from above and below overlap
        entries = [{} for _ in range(len(rows) + 1)]
        for index, exits in enumerate(row_exits):
            for item_exits in exits:
                for net, side in item_exits:
                    channel = index if side == "up" else index + 1
                    counts = entries[channel].setdefault(net, [0, 0])
                    counts[side == "up"] += 1
        channel_nets = [sorted(nets, key=lambda net: nets[net][1] / sum(nets[net])) for nets in entries]
        for net in self.ports:
            if not any(net in nets for nets in channel_nets):
                raise ValueError(f"{self.name}: port {net} has no exit")

        # place the rows from the top down, leaving room for the channels
        baselines = []
        y = 0.0
        channel_bottom = []
        for index in range(len(rows) + 1):
            count = len(channel_nets[index])
            height = 2 * CHANNEL_MARGIN + max(0, count - 1) * TRACK_PITCH + self.gaps.get(index, 0.0)
            if index > 0:
                low, high = extents[index - 1]
                y -= high
                baselines.append(y)
                y += low
            y -= height
            channel_bottom.append(y)

        channel_y = {}
        for index in range(len(rows) + 1):
            nets = channel_nets[index]
            order = self.track_order.get(index)
            if order:
                nets = order + [net for net in nets if net not in order]
                channel_nets[index] = nets
            top = channel_bottom[index] + 2 * CHANNEL_MARGIN + max(0, len(nets) - 1) * TRACK_PITCH \
                + self.gaps.get(index, 0.0) - CHANNEL_MARGIN
            for k, net in enumerate(nets):
                channel_y[(index, net)] = snap(top - k * TRACK_PITCH)

        # draw the rows and their exits
        verticals = []
        spans = {}
        row_wells = {}
        right = -1e9
        for index, (kind, bulk, items) in enumerate(rows):
            base = baselines[index]
            xs = []
            for item, ix in items:
                x0, x1 = item.span()
                xs += [ix + x0, ix + x1]
                for net, ex, ey, side in item.draw(cell, ix, base):
                    channel = index if side == "up" else index + 1
                    ty = channel_y[(channel, net)]
                    # Drops from above run on Metal2 and rises from below on
                    # Metal4, so that the two never meet in a channel. A power
                    # device rises on Metal2 under its own Metal4 bus.
                    if side == "up" and not isinstance(item, Power):
                        via(cell, ex, ey, 2, 4, slim=True)
                        wire(cell, "Metal4", ex, ey, ex, ty, WIRE_WIDTH)
                        via(cell, ex, ty, 3, 4)
                        verticals.append((net, ex, min(ey, ty), max(ey, ty), 4))
                    else:
                        wire(cell, "Metal2", ex, ey, ex, ty, WIRE_WIDTH)
                        via(cell, ex, ty, 2, 3)
                        verticals.append((net, ex, min(ey, ty), max(ey, ty), 2))
                    spans.setdefault((channel, net), []).append(ex)
            right = max(right, max(xs))
            if kind == "p":
                low, high = extents[index]
                well = (min(xs) + 0.05, base + low + 0.3, max(xs) - 0.05, base + high - 0.3)
                box(cell, "NWell", *well)
                row_wells[index] = well

        # join the wells of listed row pairs across the channel between them
        for upper, lower in self.wells:
            a, b = row_wells[upper], row_wells[lower]
            box(cell, "NWell", max(a[0], b[0]), b[3], min(a[2], b[2]), a[1])

        self.check(verticals)

        # risers for nets in more than one channel, then ports run out to the
        # block's right edge
        channels_of = {}
        for (channel, net) in spans:
            channels_of.setdefault(net, []).append(channel)
        riser_nets = [net for net in channels_of if len(channels_of[net]) > 1 and net not in self.ports]
        riser_nets += [net for net in self.ports if len(channels_of[net]) > 1]
        self.right = right + 1.0
        riser_x = {}
        for k, net in enumerate(riser_nets):
            riser_x[net] = snap(self.right + k * RISER_PITCH)
        self.edge = self.right + len(riser_nets) * RISER_PITCH + 0.5

        for (channel, net), xs in spans.items():
            ty = channel_y[(channel, net)]
            x0, x1 = min(xs), max(xs)
            if net in riser_x:
                x1 = riser_x[net]
                via(cell, x1, ty, 3, 4)
            if net in self.ports:
                x1 = self.edge
            # Stretch the track of a net with one lone exit, such as an
            # unused gate output, to Metal3's minimum area.
            if x1 - x0 < 0.3:
                x0, x1 = x0 - 0.15, x1 + 0.15
            box(cell, "Metal3", x0 - 0.1, ty - TRACK_WIDTH / 2, x1 + 0.1, ty + TRACK_WIDTH / 2)
            self.tracks.setdefault(net, []).append((ty, x0, x1))
        for net, rx in riser_x.items():
            ys = [channel_y[(channel, net)] for channel in channels_of[net]]
            wire(cell, "Metal4", rx, min(ys) - 0.15, rx, max(ys) + 0.15, RISER_WIDTH)

        self.bottom = channel_bottom[-1]
        self.top = 0.0

    def check(self, verticals):
        for i, (net_a, xa, ya0, ya1, level_a) in enumerate(verticals):
            for net_b, xb, yb0, yb1, level_b in verticals[i + 1:]:
                if level_a != level_b:
                    continue
                if net_a != net_b and abs(xa - xb) < 0.41 and ya0 < yb1 + 0.25 and yb0 < ya1 + 0.25:
                    raise ValueError(f"{self.name}: Metal2 of {net_a} and {net_b} collide at x={xa:.2f}, {xb:.2f}")

    def port(self, net):
        """The track of a port that reaches the block's right edge."""
        ty, x0, x1 = self.tracks[net][0]
        return ty


class Power:
    """Output device for 10 mA: one multi-finger PCell with its buses.

    Every strip gets a Metal1 column of vias and a Metal2 strap; source
    straps run to a source bus on the source side and drain straps to a
    drain bus on the far side of the gate bar. Each bus is Metal3, Metal4 and
    Metal5 stacked with via arrays along its whole length. The well or
    substrate tie runs as a bar between the fingers and the source bus.
    """

    BUS = 3.0

    def __init__(self, kind, drain, gate, source, bulk, w, l, ng):
        self.kind, self.drain, self.gate, self.source, self.bulk = kind, drain, gate, source, bulk
        self.flip = kind == "p"
        self.cell = pcell("pmos" if kind == "p" else "nmos", w=f"{w}u", l=f"{l}u", ng=ng)
        self.strips = sorted({(b[0] + b[2]) / 2 for b in shapes_of(self.cell, "Metal1")})
        self.gates = sorted({(b[0], b[2]) for b in shapes_of(self.cell, "GatPoly")})
        self.top = w / ng
        self.x0 = self.strips[0] - 1.2
        self.x1 = self.strips[-1] + 1.2
        self.tie = pcell("ntap1" if kind == "p" else "ptap1", w=f"{snap(self.x1 - self.x0):.3f}u", l="1u")
        self.buses = {}

    def extent(self):
        low, high = -6.3, self.top + 4.9
        return (-high, -low) if self.flip else (low, high)

    def span(self):
        return (self.x0 - 0.4, self.x1 + 0.4)

    def draw(self, cell, x, y):
        sign = -1 if self.flip else 1
        trans = db.DTrans(db.DTrans.M0 if self.flip else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        cell.insert(db.DCellInstArray(self.cell.cell_index(), trans))

        def Y(v):
            return y + sign * v

        def X(v):
            return x + v

        top = self.top
        source_bus = (-5.6, -2.6)
        drain_bus = (top + 1.4, top + 4.4)

        # tie bar between the fingers and the source bus
        tie_y = -2.0
        tie_trans = db.DTrans(db.DVector(snap(X(self.x0)), snap(min(Y(tie_y), Y(tie_y + 1.0)))))
        cell.insert(db.DCellInstArray(self.tie.cell_index(), tie_trans))

        # strips, their vias and straps
        count = int((top - 0.1 - 0.19) / 0.48) + 1
        for index, s in enumerate(self.strips):
            box(cell, "Metal1", X(s - 0.105), Y(0.0), X(s + 0.105), Y(top))
            for k in range(count):
                vy = top / 2 + (k - (count - 1) / 2) * 0.48
                box(cell, "Via1", X(s - 0.095), Y(vy - 0.095), X(s + 0.095), Y(vy + 0.095))
            is_source = index % 2 == 0
            end = source_bus[0] + 0.1 if is_source else drain_bus[1] - 0.1
            start = top - 0.05 if is_source else 0.05
            box(cell, "Metal2", X(s - 0.15), Y(start), X(s + 0.15), Y(end))
            bus = source_bus if is_source else drain_bus
            rows = int((self.BUS - 0.1 - 0.19) / 0.48) + 1
            for k in range(rows):
                vy = (bus[0] + bus[1]) / 2 + (k - (rows - 1) / 2) * 0.48
                box(cell, "Via2", X(s - 0.095), Y(vy - 0.095), X(s + 0.095), Y(vy + 0.095))
            # a PMOS whose well is its source has its tie bar joined to every source strap
            if is_source and self.flip and self.bulk == self.source:
                box(cell, "Via1", X(s - 0.095), Y(tie_y + 0.5 - 0.095), X(s + 0.095), Y(tie_y + 0.5 + 0.095))

        # buses, Metal3 to Metal5 with via arrays along their length
        for net, (b0, b1) in ((self.source, source_bus), (self.drain, drain_bus)):
            for metal in ("Metal3", "Metal4", "Metal5"):
                box(cell, metal, X(self.x0), Y(b0), X(self.x1), Y(b1))
            columns = int((self.x1 - self.x0 - 0.1 - 0.19) / 0.48) + 1
            rows = int((self.BUS - 0.1 - 0.19) / 0.48) + 1
            via(cell, X((self.x0 + self.x1) / 2), Y((b0 + b1) / 2), 3, 5, columns, rows)
            self.buses[net] = db.DBox(X(self.x0), min(Y(b0), Y(b1)), X(self.x1), max(Y(b0), Y(b1)))

        # gate bar on the drain side, reaching out past the first strip
        left = self.strips[0] - 0.75
        right = self.gates[-1][1]
        for g0, g1 in self.gates:
            box(cell, "GatPoly", X(g0), Y(top - 0.05), X(g1), Y(top + 0.60))
        box(cell, "GatPoly", X(left), Y(top + 0.30), X(right), Y(top + 0.60))
        contacts = int((right - left - 0.30) / 0.40) + 1
        for k in range(contacts):
            cx = left + 0.15 + k * 0.40
            box(cell, "Cont", X(cx - 0.08), Y(top + 0.37), X(cx + 0.08), Y(top + 0.53))
        box(cell, "Metal1", X(left + 0.02), Y(top + 0.32), X(left + 0.28 + (contacts - 1) * 0.40), Y(top + 0.58))
        gate_x = left + 0.15
        via(cell, X(gate_x), Y(top + 0.45), 1, 2)

        exits = [(self.gate, X(gate_x), Y(top + 0.45), "down" if self.flip else "up")]

        # light taps of both buses for the small devices beside them
        toward_source = "up" if self.flip else "down"
        toward_drain = "down" if self.flip else "up"
        tap_x = self.x1 - 0.3
        via(cell, X(tap_x), Y(sum(source_bus) / 2), 2, 3)
        exits.append((self.source, X(tap_x), Y(sum(source_bus) / 2), toward_source))
        via(cell, X(tap_x), Y(sum(drain_bus) / 2), 2, 3)
        exits.append((self.drain, X(tap_x), Y(sum(drain_bus) / 2), toward_drain))

        # a tie on a net of its own leaves at its left end
        if self.bulk != self.source:
            tx = self.x0 + 0.35
            via(cell, X(tx), Y(tie_y + 0.5), 1, 2)
            exits.append((self.bulk, X(tx), Y(tie_y + 0.5), toward_source))
        return exits


# Blocks, in the order in which their netlists settle

def output_stage():
    # MP and MN, netlist sizes
    mp = ("p", "out", "gp", "vddp", "mp_well", 240, 0.13, 80)
    mn = ("n", "out", "gn", "vssp", "vss", 80, 0.13, 40)
    # name: kind, drain, gate, source, w, l
    small = {
        "MCP": ("p", "gp", "clamp_p", "mp_well", 2, 0.13),
        "MCN": ("n", "gn", "clamp_n", "vss", 2, 0.13),
        "MG": ("p", "gp", "vddp", "out", 2, 0.13),
        "WV": ("p", "mp_well", "out", "vdd", 8, 0.13),
        "WO": ("p", "mp_well", "vdd", "out", 2, 0.13),
    }
    well_cap = Mos("p", "mp_well", "vss", "mp_well", 10, 8, ng=2)
    cells = {
        "XIR": ("sg13g2_inv_1", {"A": "release", "Y": "release_b"}),
        "XAS": ("sg13g2_nor2_1", {"A": "release_b", "B": "snk_active", "Y": "arm_src"}),
        "XIPS": ("sg13g2_inv_1", {"A": "arm_src", "Y": "arm_src_b"}),
        "XGP": ("sg13g2_nor2_1", {"A": "arm_src_b", "B": "off_src", "Y": "clamp_p"}),
        "XAN": ("sg13g2_nor2_1", {"A": "release_b", "B": "src_active", "Y": "arm_snk"}),
        "XINS": ("sg13g2_inv_1", {"A": "arm_snk", "Y": "arm_snk_b"}),
        "XGN": ("sg13g2_nor2_1", {"A": "arm_snk_b", "B": "off_snk", "Y": "keep_n"}),
        "XIN": ("sg13g2_inv_1", {"A": "keep_n", "Y": "clamp_n"}),
    }
    ports = ["vdd", "vddp", "vss", "vssp", "out", "gp", "gn", "release", "src_active", "snk_active",
             "off_src", "off_snk", "arm_src", "arm_snk"]

    def mos(name):
        kind, drain, gate, source, w, l = small[name]
        return Mos(kind, drain, gate, source, w, l)

    def std(name):
        cell, nets = cells[name]
        return Std(cell, dict(nets, VDD="vdd", VSS="vss"))

    power_p = Power(*mp[:4], mp[4], *mp[5:])
    power_n = Power(*mn[:4], mn[4], *mn[5:])
    # MP's own well also holds its switch, the gate guard, the gate clamp and
    # the well capacitor, with a second tie among them
    rows = [
        ("p", "mp_well", [(power_p, 0.0)] + pack([mos("WV"), mos("WO"), mos("MG"), mos("MCP"),
                                                   Tap("n", "mp_well"), well_cap], start=46.0)),
        ("n", "vss", [(power_n, 0.0), (mos("MCN"), 26.0), (Tap("p", "vss"), 29.0)]),
        ("std", "vss", pack([std(name) for name in cells], start=1.0)),
    ]
    block = Block("output_stage", rows, ports)

    # join the two drain buses across the channel between them
    top_bus, bottom_bus = power_p.buses["out"], power_n.buses["out"]
    width = min(top_bus.right, bottom_bus.right) - 1.0
    box(block.cell, "Metal5", 1.0, bottom_bus.top - 1.0, width, top_bus.bottom + 1.0)
    block.power = {"vddp": power_p.buses["vddp"], "out": top_bus, "vssp": power_n.buses["vssp"]}
    return block


def pack(items, gap=0.8, start=0.0, tie=None):
    """Place items left to right with a fixed gap between their spans.

    With tie (kind and net), a tie is placed at both ends and wherever the
    run since the last one would pass 25 um, to hold the latch-up rules.
    """
    if tie:
        runs, run, width = [], [], 0.0
        for item in items:
            x0, x1 = item.span()
            if run and width + x1 - x0 > 25.0:
                runs.append(run)
                run, width = [], 0.0
            run.append(item)
            width += x1 - x0 + gap
        runs.append(run)
        items = [Tap(*tie)]
        for run in runs:
            items += run + [Tap(*tie)]
    placed, x = [], start
    for item in items:
        x0, x1 = item.span()
        placed.append((item, snap(x - x0)))
        x += x1 - x0 + gap
    return placed


def devices_of(table, names=None):
    return [Mos(*table[name][:6], ng=table[name][6]) for name in (names or table)]


def std_of(cells, names=None):
    return [Std(cells[name][0], dict(cells[name][1], VDD="vdd", VSS="vss")) for name in (names or cells)]


def bias():
    # name: kind, drain, gate, source, w, l, ng (bulk: vdd, vss, or tail for MI1 and MI2)
    table = {
        "MEP": ("p", "en_b", "en_core", "vdd", 0.3, 0.13, 1),
        "MP1A": ("p", "vbp", "vbp", "p1", 1, 2, 1),
        "MP2A": ("p", "gate2", "vbp", "p2", 1, 2, 1),
        "MP3A": ("p", "vbn", "vbp", "p3", 1, 2, 1),
        "MP3B": ("p", "p3", "vbp", "vdd", 1, 2, 1),
        "MP2B": ("p", "p2", "vbp", "vdd", 1, 2, 1),
        "MP1B": ("p", "p1", "vbp", "vdd", 1, 2, 1),
        "MCP": ("p", "vbp", "en_core", "vdd", 0.5, 0.13, 1),
        "MSR": ("p", "start", "en_core", "vdd", 0.3, 0.13, 1),
        "MSP": ("p", "start", "start_b", "vdd", 0.15, 10, 1),
        "MSIP": ("p", "start_b", "start", "vdd", 0.3, 0.13, 1),
        "MFP": ("p", "flag", "vbp", "vdd", 0.5, 8, 1),
        "MFS": ("p", "flag", "start_b", "vdd", 0.3, 0.13, 1),
        "MOP": ("p", "bias_ok", "flag", "vdd", 0.3, 0.13, 1),
        "MCT": ("p", "tail", "vbp", "vdd", 1, 8, 1),
        "MGP": ("p", "above", "vbp", "vdd", 0.5, 8, 1),
        "MBP": ("p", "ok_b", "above", "vdd", 0.3, 0.13, 1),
        "MVP": ("p", "vref_ok", "ok_b", "vdd", 0.3, 0.13, 1),
        "MDS": ("p", "divider", "en_b", "vdd", 0.5, 0.13, 1),
        "MI1": ("p", "cmp", "vref_s", "tail", 4, 4, 2),
        "MI2": ("p", "cmd", "threshold", "tail", 4, 4, 2),
        "MEN": ("n", "en_b", "en_core", "vss", 0.3, 0.13, 1),
        "M1A": ("n", "gate2", "sense", "n1", 1, 2, 1),
        "M1B": ("n", "n1", "sense", "vss", 1, 2, 1),
        "M2": ("n", "drain2", "gate2", "sense", 2, 2, 1),
        "M2E": ("n", "vbp", "en_core", "drain2", 1, 0.5, 1),
        "MNDA": ("n", "vbn", "vbn", "n3", 1.2, 2, 1),
        "MNDB": ("n", "n3", "vbn", "vss", 1.2, 2, 1),
        "MCN": ("n", "vbn", "en_b", "vss", 0.5, 0.13, 1),
        "MCG": ("n", "gate2", "en_b", "vss", 0.3, 0.13, 1),
        "MSD": ("n", "start", "sense", "start_s", 4, 1, 1),
        "MSE": ("n", "start_s", "en_core", "vss", 1, 0.5, 1),
        "MSIN": ("n", "start_b", "start", "vss", 0.3, 0.13, 1),
        "MKU": ("n", "vbp", "start", "kick", 0.15, 4, 1),
        "MKE": ("n", "kick", "en_core", "vss", 0.3, 0.13, 1),
        "MFN": ("n", "flag", "sense", "fn", 1, 4, 1),
        "MFV": ("n", "fn", "vbn", "vss", 0.5, 4, 1),
        "MON": ("n", "bias_ok", "flag", "vss", 0.3, 0.13, 1),
        "MPD": ("n", "vref", "vbn", "vss", 0.5, 16, 1),
        "MLD": ("n", "cmd", "cmd", "vss", 2, 12, 2),
        "MLO": ("n", "cmp", "cmd", "vss", 2, 12, 2),
        "MGN": ("n", "above", "cmp", "vss", 1, 6, 1),
        "MGD": ("n", "above", "flag", "vss", 0.3, 0.13, 1),
        "MBN": ("n", "ok_b", "above", "vss", 0.3, 0.13, 1),
        "MVN": ("n", "vref_ok", "ok_b", "vss", 0.3, 0.13, 1),
    }
    # reference resistor XR and threshold divider XRDH, XRDL, in 63 um segments
    string_length = 63
    string = [("sense", "r1")] + [(f"r{i}", f"r{i + 1}") for i in range(1, 9)] + [("r9", "vss")]
    upper = ["divider"] + [f"d{i}" for i in range(1, 38)] + ["threshold"]
    lower = ["threshold"] + [f"t{i}" for i in range(1, 10)] + ["vss"]
    divider = list(zip(upper, upper[1:])) + list(zip(lower, lower[1:]))
    isolation = [("vref", "vref_s", 68)]
    # top plate first
    caps = [("vdd", "start", 5), ("start_b", "vss", 5), ("vref_s", "vss", 14)]
    ports = ["vdd", "vss", "vref", "en_core", "vbp", "vbn", "bias_ok", "vref_ok"]

    pmos = [name for name in table if table[name][0] == "p" and name not in ("MI1", "MI2")]
    nmos = [name for name in table if table[name][0] == "n" and name not in ("MLD", "MLO")]
    pair = {"A": table["MI1"], "B": table["MI2"]}
    load = {"A": table["MLD"], "B": table["MLO"]}
    rows = [
        ("p", "vdd", pack(devices_of(table, pmos), tie=("n", "vdd"))),
        ("p", "tail", pack([Group("ABBA", pair, "tail")], start=6.0, tie=("n", "tail"))),
        ("n", "vss", pack(devices_of(table, nmos[:12]), tie=("p", "vss"))),
        ("n", "vss", pack(devices_of(table, nmos[12:]) + [Group("ABtBA", load, "vss")], tie=("p", "vss"))),
        ("res", "vss", pack([Chain([(a, b, string_length) for a, b in string]),
                             Chain([(a, b, string_length) for a, b in divider], taps=("threshold",)),
                             Chain([(a, b, length) for a, b, length in isolation])], gap=3.0)),
        ("cap", "vss", pack([Cap(*cap) for cap in caps], gap=3.0)),
    ]
    return Block("bias", rows, ports)


def decoupling():
    # the core's own capacitors and vref filter, top plate first
    caps = [("vref", "vss", 26), ("vref_f", "vss", 20), ("vbp", "vdd", 30), ("vbn", "vss", 20)]
    filter_resistor = [("vref", "vref_f", 68)]
    ports = ["vdd", "vss", "vref", "vref_f", "vbp", "vbn"]
    rows = [
        ("res", "vss", pack([Chain(filter_resistor)])),
        ("cap", "vss", pack([Cap(*cap) for cap in caps], gap=3.0)),
    ]
    return Block("decoupling", rows, ports)


def ea():
    table = {
        "MT": ("p", "tail", "vbp", "vdd", 8, 2, 4),
        "M1": ("p", "d1", "inp", "tail", 20, 0.5, 4),
        "M2": ("p", "o1", "inn", "tail", 21, 0.5, 4),
        "M3": ("n", "d1", "d1", "vss", 5, 6, 1),
        "M4": ("n", "o1", "d1", "vss", 5, 6, 1),
        "MC": ("p", "out", "vss", "o1", 8, 0.5, 2),
    }
    ports = ["vdd", "vss", "inp", "inn", "vbp", "out"]
    pair = {"A": table["M1"], "B": table["M2"]}
    load = {"A": table["M3"], "B": table["M4"]}
    rows = [
        ("p", "vdd", pack([Tap("n", "vdd")] + devices_of(table, ["MT"]) + [Group("dABBAd", pair, "vdd"), Tap("n", "vdd")])),
        # give the cascode a well of its own, tied to its source
        ("p", "o1", pack([Tap("n", "o1")] + devices_of(table, ["MC"]), start=6.0)),
        # Tie the load group at its centre too, because its long units put
        # the middle beyond the reach of the end ties.
        ("n", "vss", pack([Tap("p", "vss"), Group("dABtBAd", load, "vss"), Tap("p", "vss")], start=6.0)),
    ]
    return Block("ea", rows, ports)


def drive_src():
    table = {
        "MD1": ("n", "in", "in", "d1", 1, 0.13, 1),
        "MD2": ("n", "d1", "in", "vss", 1, 0.13, 1),
        "MO1": ("n", "gp", "in", "o1", 8, 0.13, 8),
        "MO2": ("n", "o1", "in", "vss", 8, 0.13, 8),
        "MBI": ("n", "in", "vbn", "vss", 0.3, 30, 1),
        "MOFF": ("n", "in", "off", "vss", 1, 0.13, 1),
        "MDF": ("n", "drive", "drive", "vss", 4, 0.5, 2),
        "MOF": ("n", "gp", "drive", "f1", 16, 0.5, 8),
        "MSW": ("n", "f1", "fire", "vss", 4, 0.13, 2),
        "MP": ("p", "gp", "gp", "vdd", 0.8, 0.13, 1),
        "MB": ("p", "gp", "vbp", "vdd", 1, 5, 1),
        "MR": ("p", "sense", "gp", "vdd", 12, 0.13, 4),
        "MS": ("n", "sense", "vbn", "vss", 4.8, 2, 2),
    }
    cells = {"XBF": ("sg13g2_buf_1", {"A": "sense", "X": "active"})}
    ports = ["vdd", "vss", "in", "drive", "gp", "vbp", "vbn", "fire", "off", "active"]
    upper = {"D": table["MD1"], "O": table["MO1"]}
    lower = {"D": table["MD2"], "O": table["MO2"]}
    boost = {"D": table["MDF"], "O": table["MOF"]}
    rows = [
        ("p", "vdd", pack([Tap("n", "vdd")] + devices_of(table, ["MP", "MB"]))),
        ("n", "vss", pack([Tap("p", "vss"), Group("dOOOODOOOOd", upper, "vss"), Tap("p", "vss"),
                           Group("dOOOODOOOOd", lower, "vss"), Tap("p", "vss")])),
        ("n", "vss", pack([Tap("p", "vss"), Group("dOODOOOODOOd", boost, "vss"), Tap("p", "vss")]
                          + devices_of(table, ["MSW", "MOFF"]) + [Tap("p", "vss")] + devices_of(table, ["MBI"])
                          + [Tap("p", "vss")])),
        # flag replica over its sink and buffer, so that sense stays local
        ("p", "vdd", pack(devices_of(table, ["MR"]), start=2.0, tie=("n", "vdd"))),
        ("n", "vss", pack(devices_of(table, ["MS"]) + std_of(cells), start=2.0, tie=("p", "vss"))),
    ]
    return Block("drive_src", rows, ports)


def drive_snk():
    table = {
        "MD1": ("n", "in", "in", "d1", 1, 0.13, 1),
        "MD2": ("n", "d1", "in", "vss", 1, 0.13, 1),
        "MO1": ("n", "fold", "in", "o1", 1, 0.13, 1),
        "MO2": ("n", "o1", "in", "vss", 1, 0.13, 1),
        "MBI": ("n", "in", "vbn", "vss", 0.3, 30, 1),
        "MOFF": ("n", "in", "off", "vss", 1, 0.13, 1),
        "MFOFF": ("p", "fold", "off_b", "vdd", 1, 0.13, 1),
        "MDF": ("n", "drive", "drive", "vss", 4, 0.5, 2),
        "MOF": ("n", "fold", "drive", "f1", 3, 0.5, 2),
        "MSW": ("n", "f1", "fire", "vss", 2, 0.13, 1),
        "MPD": ("p", "fold", "fold", "vdd", 3, 0.3, 1),
        "MPO": ("p", "gn", "fold", "vdd", 6, 0.3, 2),
        "MBF": ("p", "fold", "vbp", "vdd", 0.3, 40, 1),
        "MG1": ("n", "gn", "gn", "s1", 0.15, 0.13, 1),
        "MG2": ("n", "s1", "gn", "s2", 0.15, 0.13, 1),
        "MG3": ("n", "s2", "gn", "vss", 0.15, 0.13, 1),
        "MX": ("n", "gn", "gn", "lim", 0.3, 0.13, 1),
        "ML1": ("n", "lim", "vbn", "l1", 2.4, 2, 1),
        "ML2": ("n", "l1", "vbn", "vss", 2.4, 2, 1),
        "MB": ("n", "gn", "vbn", "vss", 0.5, 40, 1),
        "MR": ("n", "sense", "gn", "vss", 4, 0.13, 2),
        "MS": ("p", "sense", "vbp", "vdd", 4, 2, 2),
    }
    cells = {
        "XIV": ("sg13g2_inv_1", {"A": "sense", "Y": "active"}),
        "XIOFF": ("sg13g2_inv_1", {"A": "off", "Y": "off_b"}),
    }
    ports = ["vdd", "vss", "in", "drive", "gn", "vbp", "vbn", "fire", "off", "active"]
    upper = {"D": table["MD1"], "O": table["MO1"]}
    lower = {"D": table["MD2"], "O": table["MO2"]}
    boost = {"D": table["MDF"], "O": table["MOF"]}
    fold = {"D": table["MPD"], "O": table["MPO"]}
    stack = ["MG1", "MG2", "MG3", "MX", "ML1", "ML2"]
    rows = [
        # MBF's middle is beyond the reach of its own ties, so its well is
        # joined to the fold row's well, whose end tie stands under it.
        ("p", "vdd", pack(devices_of(table, ["MBF"]), tie=("n", "vdd"))),
        ("p", "vdd", pack([Group("dODOODOd", fold, "vdd")] + devices_of(table, ["MFOFF"]), tie=("n", "vdd"))),
        ("n", "vss", pack([Tap("p", "vss"), Group("dDOODd", upper, "vss"), Group("dDOODd", lower, "vss"),
                           Tap("p", "vss"), Group("dDODODODd", boost, "vss"), Tap("p", "vss")])),
        ("n", "vss", pack([Tap("p", "vss")] + devices_of(table, stack + ["MSW", "MOFF"]) + [Tap("p", "vss")])),
        # the row above's end tie reaches MB's middle
        ("n", "vss", pack([Tap("p", "vss")] + devices_of(table, ["MB"]) + [Tap("p", "vss")]
                          + devices_of(table, ["MBI"]) + [Tap("p", "vss")])),
        # flag pull-up over its replica and inverter, so that sense stays local
        ("p", "vdd", pack(devices_of(table, ["MS"]), start=2.0, tie=("n", "vdd"))),
        ("n", "vss", pack(devices_of(table, ["MR"]) + std_of(cells), start=2.0, tie=("p", "vss"))),
    ]
    return Block("drive_snk", rows, ports, wells=[(0, 1)])


def ffwd_cmp(name, nh):
    table = {
        "MT": ("p", "tail", "vbp", "vdd", 2, 2, 1),
        "M1": ("p", "d1", "g1", "tail", 8, 1, 4),
        "M2": ("p", "raw", "g2", "tail", 6, 1, 3),
        "MH": ("p", "hyst", "g2", "tail", snap(2 * nh), 1, 1),
        "MHS": ("p", "raw", "switch", "hyst", 0.5, 0.13, 1),
        "MHD": ("p", "vss", "out", "hyst", 0.5, 0.13, 1),
        "M6": ("p", "mid", "vbp", "vdd", 4, 2, 2),
        "M3": ("n", "d1", "d1", "vss", 2, 3, 1),
        "M4": ("n", "raw", "d1", "vss", 2, 3, 1),
        "M5": ("n", "mid", "raw", "vss", 1, 0.5, 1),
    }
    cells = {
        "XI1": ("sg13g2_inv_1", {"A": "mid", "Y": "out"}),
        "XI2": ("sg13g2_inv_1", {"A": "out", "Y": "switch"}),
    }
    ports = ["vdd", "vss", "g1", "g2", "vbp", "out"]
    pair = {"A": table["M1"], "B": table["M2"]}
    load = {"A": table["M3"], "B": table["M4"]}
    rows = [
        ("p", "vdd", pack(devices_of(table, ["MT"]) + [Group("dABABABAd", pair, "vdd")]
                          + devices_of(table, ["MH", "MHS", "MHD", "M6"]), tie=("n", "vdd"))),
        ("n", "vss", pack([Tap("p", "vss"), Group("dABBAd", load, "vss")] + devices_of(table, ["M5"])
                          + [Tap("p", "vss")], start=2.0)),
        ("std", "vss", pack(std_of(cells), start=2.0)),
    ]
    return Block(name, rows, ports)


def ffwd_cmp_detect():
    return ffwd_cmp("ffwd_cmp_detect", 0.4)


def ffwd_cmp_window():
    return ffwd_cmp("ffwd_cmp_window", 1.5)


def ffwd_buf():
    table = {
        "MTA": ("p", "lega", "gate", "vdd", 8, 2, 4),
        "MSA": ("p", "taila", "en_b", "lega", 1, 0.13, 1),
        "MT": ("p", "leg", "gate", "vdd", 40, 2, 8),
        "MS": ("p", "tail", "en_b", "leg", 4, 0.13, 1),
        "MA1": ("p", "pa", "inp", "taila", 22, 0.5, 11),
        "MA2": ("p", "pb", "inn", "taila", 20, 0.5, 10),
        "MDA": ("n", "pa", "pa", "vss", 3, 1, 1),
        "MXA": ("n", "pa", "pb", "vss", 1, 1, 1),
        "MDB": ("n", "pb", "pb", "vss", 3, 1, 1),
        "MXB": ("n", "pb", "pa", "vss", 1, 1, 1),
        "M1": ("p", "d1", "pb", "tail", 40, 0.5, 20),
        "M2": ("p", "out", "pa", "tail", 40, 0.5, 20),
        "M3": ("n", "d1", "d1", "vss", 4, 1, 1),
        "M4": ("n", "out", "d1", "vss", 4, 1, 1),
        "M5": ("p", "sa", "pa", "tail", 2, 0.5, 1),
        "M6": ("p", "sb", "pb", "tail", 2, 0.5, 1),
        "M7": ("n", "sa", "sa", "vss", 0.8, 2, 1),
        "M8": ("n", "sb", "sa", "vss", 0.9, 2, 1),
        "MC": ("n", "out", "sb", "vss", 4, 0.5, 2),
    }
    ports = ["vdd", "vss", "inp", "inn", "vbp", "en_b", "out"]
    preamp = {"A": table["MA1"], "B": table["MA2"]}
    loads = {"A": table["MDA"], "B": table["MXA"], "C": table["MDB"], "D": table["MXB"]}
    pair = {"A": table["M1"], "B": table["M2"]}
    mirror = {"A": table["M3"], "B": table["M4"]}
    shadow = {"A": table["M5"], "B": table["M6"]}
    shadow_mirror = {"A": table["M7"], "B": table["M8"]}
    rows = [
        ("p", "vdd", pack(devices_of(table, ["MTA", "MSA", "MT", "MS"]) + [Group("dABBAd", shadow, "vdd")],
                          tie=("n", "vdd"))),
        ("p", "vdd", pack([Tap("n", "vdd"), Group("dABABABAtBABABABtABABABAd", preamp, "vdd"), Tap("n", "vdd")])),
        ("p", "vdd", pack([Tap("n", "vdd"), Group("dABBAABBtAABBAAtBBAABBAd", pair, "vdd"), Tap("n", "vdd")])),
        ("n", "vss", pack([Group("dACABDCACd", loads, "vss"), Group("dABBAd", mirror, "vss"),
                           Group("dABBAd", shadow_mirror, "vss")] + devices_of(table, ["MC"]), tie=("p", "vss"))),
        ("res", "vss", pack([Chain([("vbp", "gate", 68)], well="vdd")])),
    ]
    return Block("ffwd_buf", rows, ports)


def ffwd_logic():
    cells = {
        "XAI": ("sg13g2_inv_1", {"A": "arm", "Y": "arm_b"}),
        "XRI": ("sg13g2_inv_1", {"A": "release", "Y": "release_b"}),
        "XAB": ("sg13g2_inv_1", {"A": "wait", "Y": "wait_b"}),
        "XAY": ("sg13g2_nor2_1", {"A": "arm_b", "B": "wait_b", "Y": "young_arm"}),
        "XDY": ("sg13g2_nor2_1", {"A": "det", "B": "young_arm", "Y": "cause_b"}),
        "XDI": ("sg13g2_inv_1", {"A": "cause_b", "Y": "cause"}),
        "XS": ("sg13g2_and3_1", {"A": "cause", "B": "win", "C": "arm", "X": "set"}),
        "XWI": ("sg13g2_inv_1", {"A": "win", "Y": "win_b"}),
        "XLB": ("sg13g2_buf_1", {"A": "late", "X": "late_b"}),
        "XYB": ("sg13g2_nand2_1", {"A": "fire", "B": "late_b", "Y": "young_b"}),
        "XYI": ("sg13g2_inv_1", {"A": "young_b", "Y": "young"}),
        "XH": ("sg13g2_nor2_1", {"A": "young", "B": "set", "Y": "hold"}),
        "XLN": ("sg13g2_inv_1", {"A": "low", "Y": "low_n"}),
        "XLW": ("sg13g2_nand2_1", {"A": "low_n", "B": "win", "Y": "done"}),
        "XRL": ("sg13g2_nand2_1", {"A": "done", "B": "hold", "Y": "done_b"}),
        "XR": ("sg13g2_nand2_1", {"A": "done_b", "B": "arm", "Y": "reset"}),
        "XQ": ("sg13g2_nor2_1", {"A": "reset", "B": "fire_n", "Y": "fire"}),
        "XQN": ("sg13g2_nor2_1", {"A": "set", "B": "fire", "Y": "fire_n"}),
        "XFB": ("sg13g2_inv_1", {"A": "fire", "Y": "fire_b"}),
        "XON": ("sg13g2_nand2_1", {"A": "fire", "B": "win", "Y": "on_b"}),
        "XDB": ("sg13g2_buf_1", {"A": "delay", "X": "delay_b"}),
        "XK": ("sg13g2_nand2_1", {"A": "fire", "B": "delay_b", "Y": "kick_b"}),
        "XWB": ("sg13g2_inv_1", {"A": "outside", "Y": "outside_b"}),
        "XOF": ("sg13g2_nor2_1", {"A": "win", "B": "outside_b", "Y": "off"}),
    }
    # one-shot pull-ups and sinks, timer snap
    table = {
        "MAR": ("p", "armed_by", "release_b", "vdd", 0.5, 0.13, 1),
        "MAU": ("p", "wait", "arm", "armed_by", 0.5, 0.13, 1),
        "MWU": ("p", "outside", "win_b", "vdd", 0.5, 0.13, 1),
        "MAD": ("n", "wait", "vbn", "vss", 1.2, 2, 1),
        "MAC": ("n", "wait", "release_b", "vss", 0.5, 0.13, 1),
        "MWD": ("n", "outside", "vbn", "vss", 1.2, 2, 1),
        "MYS": ("n", "late", "young_b", "snap", 0.5, 0.5, 1),
        "MYF": ("n", "snap", "fire", "vss", 0.5, 0.13, 1),
    }
    ports = ["vdd", "vss", "vbn", "det", "win", "arm", "release", "low", "fire", "kick_b", "on_b", "off"]
    arming = ["XAI", "XRI", "XAB", "XAY", "XDY", "XDI", "XS", "XWI"]
    release = ["XLB", "XYB", "XYI", "XH", "XLN", "XLW", "XRL", "XR"]
    latch = ["XQ", "XQN", "XFB", "XON", "XDB", "XK", "XWB", "XOF"]
    # split the one-shot delay into five segments
    late = [("fire_b" if k == 0 else f"y{k}", "late" if k == 4 else f"y{k + 1}", 68) for k in range(5)]
    rows = [
        ("p", "vdd", pack(devices_of(table, ["MAR", "MAU", "MWU"]), tie=("n", "vdd"))),
        ("n", "vss", pack(devices_of(table, ["MAD", "MAC", "MWD", "MYS", "MYF"]), tie=("p", "vss"))),
        ("std", "vss", pack(std_of(cells, arming), gap=1.6, tie=("p", "vss"))),
        ("std", "vss", pack(std_of(cells, release), gap=1.6, tie=("p", "vss"))),
        ("std", "vss", pack(std_of(cells, latch), gap=1.6, tie=("p", "vss"))),
        ("res", "vss", pack([Chain(late), Chain([("fire_b", "delay", 68)])], gap=3.0)),
        ("cap", "vss", pack([Cap("late", "vss", 26), Cap("delay", "vss", 14), Cap("wait", "vss", 5),
                             Cap("outside", "vss", 4)], gap=3.0)),
    ]
    return Block("ffwd_logic", rows, ports)


def ffwd_hold():
    table = {
        "MFT": ("p", "copy_tail", "vbp", "vdd", 2, 2, 1),
        "MF1": ("p", "copy_mirror", "fb", "copy_tail", 8, 1, 4),
        "MF2": ("p", "copy", "copy", "copy_tail", 8, 1, 4),
        "MF3": ("n", "copy_mirror", "copy_mirror", "vss", 2, 3, 1),
        "MF4": ("n", "copy", "copy_mirror", "vss", 2, 3, 1),
        "MPA": ("n", "slow", "arm_b", "fb", 1, 0.13, 1),
        "MPC": ("n", "slow", "fire", "copy", 1, 0.13, 1),
    }
    cells = {"XIA": ("sg13g2_inv_1", {"A": "arm", "Y": "arm_b"})}
    ports = ["vdd", "vss", "fb", "vbp", "slow", "arm", "fire"]
    # follower pair in common centroid, its mirror interdigitated
    pair = {"A": table["MF1"], "B": table["MF2"]}
    mirror = {"A": table["MF3"], "B": table["MF4"]}
    rows = [
        ("p", "vdd", pack([Tap("n", "vdd")] + devices_of(table, ["MFT"])
                          + [Group("dABBAABBAd", pair, "vdd"), Tap("n", "vdd")])),
        ("n", "vss", pack([Tap("p", "vss")] + devices_of(table, ["MPA", "MPC"]) + [Tap("p", "vss")]
                          + [Group("dABABd", mirror, "vss"), Tap("p", "vss")])),
        ("std", "vss", pack(std_of(cells), start=2.0)),
    ]
    return Block("ffwd_hold", rows, ports)


def ffwd_side(name):
    """Devices of one side's feed-forward that are not in its shared cells."""
    segments = 100
    table = {
        "MK": ("p", "kick_leg", "kick_gate", "vdd", 12, 2, 6),
        "MKS": ("p", "drive", "kick_b", "kick_leg", 2, 0.13, 1),
        "MZ": ("n", "drive", "on_b", "vss", 0.5, 0.13, 1),
        "MR": ("n", "low_sense", "drive", "vss", 4, 0.5, 2),
        "MRP": ("p", "low_sense", "vbp", "vdd", 0.5, 5, 1),
    }
    cells = {"XBL": ("sg13g2_buf_1", {"A": "low_sense", "X": "low"})}
    # recent level, 4700 um of rhigh as 100 segments, and its capacitor
    recent = [("fb" if k == 0 else f"s{k}", "slow" if k == segments - 1 else f"s{k + 1}", 47)
              for k in range(segments)]
    ports = ["vdd", "vss", "fb", "vbp", "drive", "slow", "on_b", "kick_b", "low"]
    # Keep the replica, its load and its buffer together at the left end, so
    # that low_sense stays one short track and only low runs to the latch.
    rows = [
        ("p", "vdd", pack([Tap("n", "vdd")] + devices_of(table, ["MRP", "MKS", "MK"]) + [Tap("n", "vdd")])),
        ("n", "vss", pack([Tap("p", "vss")] + devices_of(table, ["MR"]) + std_of(cells)
                          + devices_of(table, ["MZ"]) + [Tap("p", "vss")])),
        ("res", "vss", pack([Chain([("vbp", "kick_gate", 68)], well="vdd"), Chain(recent)], gap=3.0)),
        ("cap", "vss", pack([Cap("slow", "vss", 36)])),
    ]
    return Block(name, rows, ports)


def ffwd_src():
    return ffwd_side("ffwd_src")


def ffwd_snk():
    return ffwd_side("ffwd_snk")


BLOCKS = {"output_stage": output_stage, "bias": bias, "decoupling": decoupling, "ea": ea,
          "drive_src": drive_src, "drive_snk": drive_snk, "ffwd_cmp_detect": ffwd_cmp_detect,
          "ffwd_cmp_window": ffwd_cmp_window, "ffwd_buf": ffwd_buf,
          "ffwd_logic": ffwd_logic, "ffwd_hold": ffwd_hold, "ffwd_src": ffwd_src, "ffwd_snk": ffwd_snk}


# Core: two columns of blocks, ports joined by Metal4 trunks between them

CORE_PORTS = ["vdd", "vddp", "vss", "vssp", "out", "vref", "fb_dn", "fb_up", "en_core", "release",
              "bias_ok", "vref_ok"]
PROBES = ["fire_src", "fire_snk", "gp", "gn"]
POWER_NETS = ["vddp", "vssp", "out"]
TRUNK_WIDTH = {"vdd": 2.0, "vss": 2.0}
TRUNK_SPACE = 0.6
# Each divider tap runs between static trunks, and further from them. Beside
# a switching trunk over the core's height, at the usual spacing, a tap
# picks up about 36 fF, and each fF on a tap slows its follow of the rail.
BUS_TRUNKS = ["vdd", "fb_dn", "vss", "fb_up", "vbp"]
BUS_SPACE = 2.0
COLUMN_GAP = 3.0


def core():
    ea_cell = ea()
    detector = ffwd_cmp_detect()
    window = ffwd_cmp_window()
    logic = ffwd_logic()
    hold = ffwd_hold()
    buffer = ffwd_buf()
    stage = output_stage()

    def side(prefix, fb):
        return {"fb": fb, "drive": f"ff_{prefix}", "slow": f"{prefix}_slow", "on_b": f"{prefix}_on_b",
                "kick_b": f"{prefix}_kick_b", "low": f"{prefix}_low"}

    def hold_of(prefix, fb):
        return {"fb": fb, "slow": f"{prefix}_slow", "arm": f"arm_{prefix}", "fire": f"fire_{prefix}"}

    def latch(prefix, detector, window):
        return {"det": detector, "win": window, "arm": f"arm_{prefix}", "fire": f"fire_{prefix}",
                "low": f"{prefix}_low", "on_b": f"{prefix}_on_b", "kick_b": f"{prefix}_kick_b",
                "off": f"off_{prefix}"}

    # block, net map from its ports to the core's nets
    left = [
        (bias(), {}),
        (decoupling(), {}),
        (ea_cell, {"inp": "vref_f", "inn": "fb_dn", "out": "src_in"}),
        (drive_src(), {"in": "src_in", "drive": "ff_src", "fire": "fire_src", "off": "off_src",
                       "active": "src_active"}),
        (detector, {"g1": "src_slow", "g2": "fb_dn", "out": "src_fall"}),
        (window, {"g1": "vref_f", "g2": "fb_dn", "out": "src_below"}),
        (logic, latch("src", "src_fall", "src_below")),
        (buffer, {"inp": "vref_f", "inn": "fb_dn", "en_b": "src_on_b", "out": "ff_src"}),
        (hold, hold_of("src", "fb_dn")),
        (ffwd_src(), side("src", "fb_dn")),
    ]
    right = [
        (stage, {}),
        (ea_cell, {"inp": "fb_up", "inn": "vref_f", "out": "snk_in"}),
        (drive_snk(), {"in": "snk_in", "drive": "ff_snk", "fire": "fire_snk", "off": "off_snk",
                       "active": "snk_active"}),
        (detector, {"g1": "fb_up", "g2": "snk_slow", "out": "snk_rise"}),
        (window, {"g1": "fb_up", "g2": "vref_f", "out": "snk_above"}),
        (logic, latch("snk", "snk_rise", "snk_above")),
        (buffer, {"inp": "fb_up", "inn": "vref_f", "en_b": "snk_on_b", "out": "ff_snk"}),
        (hold, hold_of("snk", "fb_up")),
        (ffwd_snk(), side("snk", "fb_up")),
    ]

    top = layout.create_cell("ldo_core")

    # trunk positions, one per shared net, between the columns
    nets = list(BUS_TRUNKS)
    for block, names in left + right:
        for port in block.ports:
            net = names.get(port, port)
            if net not in nets and net not in POWER_NETS:
                nets.append(net)
    left_edge = max(block.edge for block, _ in left)
    trunk_x, x = {}, left_edge + COLUMN_GAP
    for net in nets:
        width = TRUNK_WIDTH.get(net, 0.4)
        if net in ("fb_dn", "fb_up"):
            x += BUS_SPACE - TRUNK_SPACE
        trunk_x[net] = snap(x + width / 2)
        x += width + (BUS_SPACE if net in ("fb_dn", "fb_up") else TRUNK_SPACE)
    right_edge = x + COLUMN_GAP

    # stack each column from the top, the right one mirrored so that its
    # ports face the trunks
    joints = {}
    for column, mirrored in ((left, False), (right, True)):
        y = 0.0
        for block, names in column:
            bbox = block.cell.dbbox()
            if mirrored:
                origin_x = right_edge + block.edge
                trans = db.DTrans(db.DTrans.M90, db.DVector(snap(origin_x), snap(y - bbox.top)))
            else:
                origin_x = 0.0
                trans = db.DTrans(db.DVector(0.0, snap(y - bbox.top)))
            top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
            ports = [(snap(y - bbox.top + block.port(port)), names.get(port, port)) for port in block.ports]
            ports = sorted((ty, net) for ty, net in ports if net not in POWER_NETS)
            for index, (ty, net) in enumerate(ports):
                edge = origin_x - block.edge if mirrored else block.edge
                tx = trunk_x[net]
                # The right column crosses to its trunks on Metal5, because
                # its joints can fall level with the left column's Metal3.
                # Its turns alternate between two columns to keep their
                # Metal4 pads apart.
                if mirrored:
                    turn = edge - 1.0 - 0.8 * (index % 2)
                    wire(top, "Metal3", turn - 0.2, ty, edge + 0.2, ty, TRACK_WIDTH)
                    via(top, turn, ty, 3, 5)
                    wire(top, "Metal5", tx - 0.2, ty, turn + 0.2, ty, TRACK_WIDTH)
                    via(top, tx, ty, 4, 5)
                else:
                    wire(top, "Metal3", min(edge, tx) - 0.2, ty, max(edge, tx) + 0.2, ty, TRACK_WIDTH)
                    via(top, tx, ty, 3, 4)
                joints.setdefault(net, []).append(ty)
            if block is stage:
                stage_trans = trans
            y -= bbox.height() + COLUMN_GAP

    for net, ys in joints.items():
        wire(top, "Metal4", trunk_x[net], min(ys) - 0.3, trunk_x[net], max(ys) + 0.3, TRUNK_WIDTH.get(net, 0.4))

    # labels: ports and probed nets on their trunks, power nets on their buses
    for net in CORE_PORTS + PROBES:
        if net in POWER_NETS:
            bus = stage.power[net].transformed(stage_trans)
            pin(top, 5, bus.center().x, bus.center().y, net)
        else:
            pin(top, 4, trunk_x[net], max(joints[net]), net)
    return top


def main():
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    if BLOCK:
        block = BLOCKS[BLOCK]()
        for net in block.ports:
            ty = block.port(net)
            pin(block.cell, 3, block.edge - 0.2, ty, net)
        options = db.SaveLayoutOptions()
        options.select_cell(block.cell.cell_index())
        layout.write(OUTPUT, options)
        print(f"wrote {OUTPUT} with block {BLOCK}")
        return

    top = core()
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(OUTPUT, options)
    bbox = top.dbbox()
    print(f"wrote {OUTPUT}, ldo_core {bbox.width():.1f} um by {bbox.height():.1f} um")


main()
