#!/usr/bin/env python3
"""Drawn filter core"""

import math
import os
import sys
from collections import Counter
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
    "NoMetFiller": (160, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between each metal and the next: layer, size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
CONTACT, CONTACT_SPACE = 0.16, 0.18


def um(value):
    return int(round(value * 1000))


class Drawing:
    """A layout with the kit's PCells and a few drawing helpers, lengths in um"""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def pcell(self, name, **params):
        """One of the kit's PCells, lengths as strings with units"""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        return parent.insert(pya.CellInstArray(child.cell_index(), transform))

    def box(self, cell, layer, x1, y1, x2, y2, datatype=None):
        box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        cell.shapes(self.layer(layer, datatype)).insert(box)

    def label(self, cell, metal, text, x, y):
        """Port label on the metal's text layer"""
        cell.shapes(self.layer(metal, 25)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def cuts(self, cell, layer, size, space, x1, y1, x2, y2):
        """As many cuts as fit in the rectangle, centred"""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-9))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-9))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cell, layer, x, y, x + size, y + size)

    def via(self, cell, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over the rectangle, with cuts between them"""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.box(cell, level, x1, y1, x2, y2)
        for level in levels[:-1]:
            cut, size, space, below, above = CUTS[level]
            margin = max(below, above)
            self.cuts(cell, cut, size, space, min(x1, x2) + margin, min(y1, y2) + margin,
                      max(x1, x2) - margin, max(y1, y2) - margin)

    def contacts(self, cell, x1, y1, x2, y2):
        self.cuts(cell, "Cont", CONTACT, CONTACT_SPACE, x1, y1, x2, y2)

    def shapes_of(self, cell, name):
        """Boxes of one layer in a cell and its children, in um"""
        region = pya.Region(cell.begin_shapes_rec(self.layer(name)))
        return [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in region.merged().each()
                for box in [box.bbox()]]

    def write(self, cell, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        cell.write(str(path))


class Mos:
    """A MOS PCell placed at (x, y), with its finger strips and gates known"""

    def __init__(self, drawing, parent, kind, w, l, ng, x, y):
        self.drawing, self.parent = drawing, parent
        device = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        drawing.place(parent, device, x, y)
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        self.height = w / ng
        metal = sorted(drawing.shapes_of(device, "Metal1"))
        # every finger strip of metal 1, left to right: source, drain, source, ...
        self.strips = [(x + left, x + right) for left, _, right, _ in metal]
        self.gates = sorted((x + left, x + right) for left, _, right, _ in drawing.shapes_of(device, "GatPoly"))

    def gate_bar(self, top=True, metal_width=0.3):
        """Poly bar joining every finger beyond the active area, with contacts and metal 1 over it; returns its metal box"""
        d = self.drawing
        if top:
            y1 = self.y + self.height + 0.18
            y2 = y1 + 0.36
        else:
            y2 = self.y - 0.18
            y1 = y2 - 0.36
        left, right = self.gates[0][0], self.gates[-1][1]
        for gate_left, gate_right in self.gates:
            d.box(self.parent, "GatPoly", gate_left, min(y1, self.y + self.height if top else self.y),
                  gate_right, max(y2, self.y))
        d.box(self.parent, "GatPoly", left, y1, right, y2)
        for gate_left, gate_right in self.gates:
            d.contacts(self.parent, gate_left + 0.07, y1 + 0.1, gate_right - 0.07, y2 - 0.1)
        d.box(self.parent, "Metal1", left, y1 + 0.03, right, y2 - 0.03)
        return (left, y1 + 0.03, right, y2 - 0.03)

    def strip_via(self, index, y1, y2, top="Metal2"):
        """Via from finger strip `index` up to `top` between y1 and y2"""
        left, right = self.strips[index]
        middle = (left + right) / 2
        half = max((right - left) / 2, 0.15)
        self.drawing.via(self.parent, "Metal1", top, middle - half, y1, middle + half, y2)


# Capacitor arrays ---------------------------------------------------------------------------------

UNIT_SIDE = 40.83
UNIT_PITCH = 43.0
UNIT_GAP = UNIT_PITCH - UNIT_SIDE
TOP_STRIPE, TOP_STRIPE_PITCH = 2.0, 4.0
BOTTOM_STRIPE, BOTTOM_STRIPE_PITCH = 1.0, 1.6
TOP_BUS, BOTTOM_BUS = 3.0, 2.0
# half height of a unit's via drop
DROP = 5.0

# plate side: index in a grid entry, stripe metal, width and pitch, via to the bus, via to a unit
SIDES = ((0, "TopMetal2", TOP_STRIPE, TOP_STRIPE_PITCH, ("TopMetal1", "TopMetal2"), ("TopMetal1", "TopMetal2")),
         (1, "Metal4", BOTTOM_STRIPE, BOTTOM_STRIPE_PITCH, ("Metal3", "Metal4"), ("Metal4", "Metal5")))



class Bus:
    """Horizontal bus under an array, as long as the stripes and risers that land on it"""

    def __init__(self, layer, y1, y2):
        self.layer, self.y1, self.y2 = layer, y1, y2
        self.x1, self.x2 = math.inf, -math.inf

    def reach(self, x1, x2):
        self.x1, self.x2 = min(self.x1, x1), max(self.x2, x2)

    def draw(self, d, cell):
        d.box(cell, self.layer, self.x1, self.y1, self.x2, self.y2)


def bus_rows(top_nets, bottom_nets, y):
    """Buses from y down: Metal3 for the bottom plates, then TopMetal1 for the top plates"""
    # A via stack from underneath to a top bus then meets no Metal3 bus on its way.
    bottoms, tops = {}, {}
    y -= 1.0
    for net in bottom_nets:
        bottoms[net] = Bus("Metal3", y - BOTTOM_BUS, y)
        y -= BOTTOM_BUS + 1.0
    y -= 2.0
    for net in top_nets:
        tops[net] = Bus("TopMetal1", y - TOP_BUS, y)
        y -= TOP_BUS + 2.0
    return tops, bottoms


def mim_array(d, cell, grid, x0, y0, top_buses, bottom_buses):
    """Unit cmim array from grid[row][column] = (top net, bottom net) or None, row 0 at the bottom.

    A column carries one TopMetal2 stripe for each top-plate net in it and one Metal4 stripe for
    each bottom-plate net. A stripe rises from its bus to the highest unit of its net in the
    column, and every unit drops a via onto the stripe of its own net."""
    unit = d.pcell("cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
    for column in range(len(grid[0])):
        left = x0 + column * UNIT_PITCH
        placed = [(row, line[column]) for row, line in enumerate(grid) if line[column]]
        for row, _ in placed:
            d.place(cell, unit, left, y0 + row * UNIT_PITCH)

        # draw stripes and drops
        for side, stripe, width, pitch, bus_via, drop_via in SIDES:
            buses = top_buses if side == 0 else bottom_buses
            nets = [net for net in buses if any(plates[side] == net for _, plates in placed)]
            if len(nets) * pitch > UNIT_SIDE:
                raise RuntimeError(f"column {column} holds too many nets for its stripes")
            for index, net in enumerate(nets):
                x = left + 1.0 + index * pitch
                middles = [y0 + row * UNIT_PITCH + UNIT_SIDE / 2 for row, plates in placed if plates[side] == net]
                bus = buses[net]
                d.box(cell, stripe, x, bus.y1, x + width, max(middles) + DROP)
                d.via(cell, *bus_via, x, bus.y1, x + width, bus.y2)
                bus.reach(x, x + width)
                for middle in middles:
                    d.via(cell, *drop_via, x, middle - DROP, x + width, middle + DROP)


def bridge(d, cell, x1, y1, x2, y2):
    """TopMetal1 and Metal5 across the gap between two dummies, which joins their plates"""
    d.box(cell, "TopMetal1", x1, y1, x2, y2)
    d.box(cell, "Metal5", x1, y1, x2, y2)


def no_fill(d, cell, x1, y1, x2, y2, front_end=True):
    """The kit's fill blockage over a rectangle, for every metal and optionally Activ and GatPoly"""
    # Block metal fill with NoMetFiller (160/0), which the kit's metal fillers honour. Magic reads the
    # per-metal no-fill layers (8/23 to 134/23) as obstructions, and they hid two thirds of the
    # ladder's wiring capacitance from its extraction, so they are not drawn.
    d.box(cell, "NoMetFiller", x1, y1, x2, y2)
    if not front_end:
        return
    d.box(cell, "Activ", x1, y1, x2, y2, datatype=23)

    # The kit allows a GatPoly.nofill shape at most 400 um on a side (GFil.i), so that layer is
    # drawn in tiles 1 um apart, with edges on whole microns from the corner.
    tiles = []
    for low, high in ((x1, x2), (y1, y2)):
        count = math.ceil((high - low + 1.0) / 400.0)
        edges = [low + round(index * (high - low + 1.0) / count) for index in range(count)] + [high + 1.0]
        tiles.append(list(zip(edges, edges[1:])))
    for left, right in tiles[0]:
        for bottom, top in tiles[1]:
            d.box(cell, "GatPoly", left, bottom, right - 1.0, top - 1.0, datatype=23)


# Filter amplifier ------------------------------------------------------------------------------

AMP_PORTS = ["INP", "INN", "OUT", "VBP", "VDD", "VSS"]
AMP_BUS = 1.0
AMP_EDGE = 0.07

# Each input device is eight units in a pattern that is point-symmetric about the array centre.
PAIR_PATTERN = ["ABBA", "BAAB", "BAAB", "ABBA"]
PAIR_DRAIN = {"A": "X", "B": "D"}
PAIR_UNIT = dict(w=200, l=2, ng=10)
PAIR_X, PAIR_Y = 3.5, 39.0
PAIR_PITCH_X, PAIR_PITCH_Y = 28.1, 22.5
PAIR_TRACKS = {"TAIL": (2.5, 4.0), "X": (8.5, 10.0), "D": (14.5, 16.0), "INP": (20.06, 20.66), "INN": (-0.66, -0.06)}

# Each mirror device is two units, with the two stacks interleaved as ABBA in both rows.
LOAD_UPPER = ["3A", "4A", "4A", "3A"]
LOAD_LOWER = ["3B", "4B", "4B", "3B"]
LOAD_X, LOAD_LOWER_Y, LOAD_UPPER_Y = 13.5, 13.5, 25.5
LOAD_PITCH = 12.68
UPPER_TRACKS = {"S3": (0.5, 1.5), "S4": (2.5, 3.5), "X": (4.5, 5.5), "D": (6.5, 7.5), "GATE": (10.06, 10.66)}
LOWER_TRACKS = {"VSS": (1.0, 2.0), "S3": (4.5, 5.5), "S4": (6.5, 7.5), "OUT": (4.5, 5.5), "GATE": (-0.66, -0.06),
                "GATE_TOP": (10.06, 10.66)}

SUPPLY_X, SUPPLY_Y = 21.5, 2.5
SUPPLY_TRACKS = {"VDD": (0.5, 1.5), "DRAIN": (3.0, 4.0), "GATE": (5.06, 5.66)}

RESISTOR_X, RESISTOR_Y = 80.5, 14.0
MIM_X, MIM_Y, MIM_SIDE, MIM_GAP = 117.6, 0.6, 62.5, 1.2

AMP_COLUMNS = {"INP": 1.0, "INN": 3.5, "TAIL": 6.0, "VSS": 8.5, "D": 11.0, "VBP": 13.5, "VDD": 16.0,
           "S3": 35.0, "S4": 39.7, "X": 63.7, "OUT": 77.0}


class AmpColumns:
    """Vertical Metal3 buses, each joined by Via2 to the Metal2 lines of its own net"""

    def __init__(self, drawing, cell):
        self.drawing, self.cell = drawing, cell
        self.spans = {net: [] for net in AMP_COLUMNS}

    def join(self, net, y1, y2):
        x = AMP_COLUMNS[net]
        self.drawing.via(self.cell, "Metal2", "Metal3", x, y1, x + AMP_BUS, y2)
        self.spans[net] += [y1, y2]

    def draw(self):
        for net, spans in self.spans.items():
            low = 0.0 if net in AMP_PORTS else min(spans)
            self.drawing.box(self.cell, "Metal3", AMP_COLUMNS[net], low, AMP_COLUMNS[net] + AMP_BUS, max(spans))


def right_edge(mos):
    return mos.strips[-1][1] + AMP_EDGE


def line(d, top, columns, net, x1, x2, y1, y2):
    """Metal2 line joined to the column of its net"""
    d.box(top, "Metal2", x1, y1, x2, y2)
    columns.join(net, y1, y2)


def draw_pair(d, top, columns):
    for row, pattern in enumerate(PAIR_PATTERN):
        y = PAIR_Y + row * PAIR_PITCH_Y

        # place units
        for column, kind in enumerate(pattern):
            unit = Mos(d, top, "pmosHV", x=PAIR_X + column * PAIR_PITCH_X, y=y, **PAIR_UNIT)
            d.via(top, "Metal1", "Metal2", *unit.gate_bar(top=kind == "A"))
            drain = PAIR_TRACKS[PAIR_DRAIN[kind]]
            for index in range(len(unit.strips)):
                track = drain if index % 2 else PAIR_TRACKS["TAIL"]
                unit.strip_via(index, y + track[0], y + track[1])

        # tie well between units
        # Every unit has a tap on both sides to keep its far corner within 20 um of one (LU.a).
        for gap in range(len(pattern) + 1):
            x = PAIR_X - 2.5 + gap * PAIR_PITCH_X
            d.place(top, d.pcell("ntap1", w="1u", l="16u"), x, y + 2.0)
            d.via(top, "Metal1", "Metal2", x + 0.08, y + PAIR_TRACKS["TAIL"][0], x + 0.92, y + PAIR_TRACKS["TAIL"][1])
        right = x + 2.0

        # run row lines
        for net, (low, high) in PAIR_TRACKS.items():
            line(d, top, columns, net, 0.0, right, y + low, y + high)

    # draw tail well, with no metal fill over the pair
    # The well keeps Activ and GatPoly fill out already (AFil.d, GFil.e). Activ.nofill here would
    # also cut the gates in Magic, which reads it onto its active plane.
    d.box(top, "NWell", 0.0, PAIR_Y - 1.5, right, y + 21.5)
    no_fill(d, top, 0.0, PAIR_Y - 1.5, right, y + 21.5, front_end=False)


def draw_loads(d, top, columns):
    # place upper units
    for column, name in enumerate(LOAD_UPPER):
        y = LOAD_UPPER_Y
        unit = Mos(d, top, "nmosHV", 10, 10, 1, LOAD_X + column * LOAD_PITCH, y)
        d.via(top, "Metal1", "Metal2", *unit.gate_bar(top=True))
        for index, net in enumerate(["S" + name[0], "D" if name[0] == "3" else "X"]):
            unit.strip_via(index, y + UPPER_TRACKS[net][0], y + UPPER_TRACKS[net][1])

    # place lower units
    for column, name in enumerate(LOAD_LOWER):
        y = LOAD_LOWER_Y
        unit = Mos(d, top, "nmosHV", 10, 10, 1, LOAD_X + column * LOAD_PITCH, y)
        d.via(top, "Metal1", "Metal2", *unit.gate_bar(top=False))
        for index, net in enumerate(["S" + name[0], "VSS"]):
            unit.strip_via(index, y + LOWER_TRACKS[net][0], y + LOWER_TRACKS[net][1])
    right = right_edge(unit)

    # run stack lines
    for net in ("S3", "S4"):
        for tracks, y in ((UPPER_TRACKS, LOAD_UPPER_Y), (LOWER_TRACKS, LOAD_LOWER_Y)):
            line(d, top, columns, net, LOAD_X, right, y + tracks[net][0], y + tracks[net][1])

    # run mirror lines
    y = LOAD_UPPER_Y
    line(d, top, columns, "D", AMP_COLUMNS["D"], right, y + UPPER_TRACKS["D"][0], y + UPPER_TRACKS["D"][1])
    line(d, top, columns, "D", AMP_COLUMNS["D"], right, y + UPPER_TRACKS["GATE"][0], y + UPPER_TRACKS["GATE"][1])
    line(d, top, columns, "X", LOAD_X, AMP_COLUMNS["X"] + AMP_BUS, y + UPPER_TRACKS["X"][0], y + UPPER_TRACKS["X"][1])
    y = LOAD_LOWER_Y
    line(d, top, columns, "D", AMP_COLUMNS["D"], right, y + LOWER_TRACKS["GATE"][0], y + LOWER_TRACKS["GATE"][1])

    # tie substrate under mirror
    y = LOAD_LOWER_Y - 3.0
    d.place(top, d.pcell("ptap1", w=f"{right - LOAD_X:.2f}u", l="1u"), LOAD_X, y)
    d.via(top, "Metal1", "Metal2", LOAD_X + 0.23, y + 0.03, right - 0.23, y + 0.97)
    line(d, top, columns, "VSS", AMP_COLUMNS["VSS"], LOAD_X + 0.23, y + 0.03, y + 0.97)

    # tie substrate between the columns
    # The upper row's far corners lie 24 um from the strip below, so a tie stands in every gap
    # and at both ends, its Metal1 joined to the strip. The ties sit inside the loads' thick
    # oxide, which would otherwise end too close to them (TGO.b).
    tie_bottom = y + 1.4
    height = LOAD_UPPER_Y + 10.0 - tie_bottom
    for column in range(len(LOAD_UPPER) + 1):
        x = LOAD_X + column * LOAD_PITCH - 1.5
        d.place(top, d.pcell("ptap1", w="1u", l=f"{height:.2f}u"), x, tie_bottom)
        d.box(top, "Metal1", x + 0.08, y + 0.03, x + 0.92, tie_bottom + 0.5)
    d.box(top, "Metal1", LOAD_X - 1.42, y + 0.03, x + 0.92, y + 0.97)
    d.box(top, "ThickGateOx", LOAD_X - 1.77, y - 0.27, x + 1.27, LOAD_UPPER_Y + 10.52)


def draw_output(d, top, columns):
    # place output device
    x, y = AMP_COLUMNS["X"] + AMP_BUS + 1.5, LOAD_LOWER_Y
    output = Mos(d, top, "nmosHV", 60, 1, 6, x, y)
    d.via(top, "Metal1", "Metal2", *output.gate_bar(top=True))
    for index in range(len(output.strips)):
        track = LOWER_TRACKS["OUT" if index % 2 else "VSS"]
        output.strip_via(index, y + track[0], y + track[1])
    right = right_edge(output)

    # run output lines
    line(d, top, columns, "X", AMP_COLUMNS["X"], right, y + LOWER_TRACKS["GATE_TOP"][0], y + LOWER_TRACKS["GATE_TOP"][1])
    line(d, top, columns, "VSS", AMP_COLUMNS["VSS"], right, y + LOWER_TRACKS["VSS"][0], y + LOWER_TRACKS["VSS"][1])
    line(d, top, columns, "OUT", x, AMP_COLUMNS["OUT"] + AMP_BUS, y + LOWER_TRACKS["OUT"][0], y + LOWER_TRACKS["OUT"][1])

    # place nulling resistor
    d.place(top, d.pcell("rppd", w="1u", l="11u", b=0), RESISTOR_X, RESISTOR_Y)
    x1, x2 = RESISTOR_X + 0.02, RESISTOR_X + 0.98
    d.via(top, "Metal1", "Metal2", x1, RESISTOR_Y - 0.43, x2, RESISTOR_Y - 0.13)
    line(d, top, columns, "X", AMP_COLUMNS["X"], x2, RESISTOR_Y - 0.63, RESISTOR_Y - 0.13)

    # lift far end to TopMetal1
    d.via(top, "Metal1", "Metal5", x1, RESISTOR_Y + 11.13, x2, RESISTOR_Y + 13.5)
    d.via(top, "Metal5", "TopMetal1", RESISTOR_X - 0.5, RESISTOR_Y + 11.5, RESISTOR_X + 1.5, RESISTOR_Y + 13.5)
    return RESISTOR_Y + 11.5, RESISTOR_Y + 13.5


def draw_supply(d, top, columns):
    # place tail and output sources
    y = SUPPLY_Y
    tail = Mos(d, top, "pmosHV", 20, 2, 4, SUPPLY_X, y)
    source_x = right_edge(tail) + 4.0
    source = Mos(d, top, "pmosHV", 50, 2, 10, source_x, y)
    for device in (tail, source):
        d.via(top, "Metal1", "Metal2", *device.gate_bar(top=True))
        for index in range(len(device.strips)):
            track = SUPPLY_TRACKS["DRAIN" if index % 2 else "VDD"]
            device.strip_via(index, y + track[0], y + track[1])
    right = right_edge(source)

    # tie well to VDD
    taps = [SUPPLY_X - 2.5, right_edge(tail) + 1.5, right + 1.5]
    for x in taps:
        d.place(top, d.pcell("ntap1", w="1u", l="5u"), x, y)
        d.via(top, "Metal1", "Metal2", x + 0.08, y + SUPPLY_TRACKS["VDD"][0], x + 0.92, y + SUPPLY_TRACKS["VDD"][1])
    d.box(top, "NWell", taps[0] - 1.0, y - 1.5, taps[-1] + 2.5, y + 6.5)

    # run supply lines
    for net, x1, x2, (low, high) in [("VDD", AMP_COLUMNS["VDD"], right, SUPPLY_TRACKS["VDD"]),
                                     ("VBP", AMP_COLUMNS["VBP"], right, SUPPLY_TRACKS["GATE"]),
                                     ("TAIL", AMP_COLUMNS["TAIL"], right_edge(tail), SUPPLY_TRACKS["DRAIN"]),
                                     ("OUT", source_x, MIM_X - 2.4, SUPPLY_TRACKS["DRAIN"])]:
        line(d, top, columns, net, x1, x2, y + low, y + high)
    return y + SUPPLY_TRACKS["DRAIN"][0], y + SUPPLY_TRACKS["DRAIN"][1]


def draw_capacitors(d, top, out_line, z_line):
    # place Miller units
    unit = d.pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    pitch = MIM_SIDE + MIM_GAP
    for row in range(2):
        for column in range(2):
            d.place(top, unit, MIM_X + column * pitch, MIM_Y + row * pitch)

    # bridge top plates
    middle = MIM_SIDE / 2
    for index in range(2):
        x = MIM_X + index * pitch + middle
        d.box(top, "TopMetal1", x - 5.0, MIM_Y + MIM_SIDE - 1.0, x + 5.0, MIM_Y + pitch + 1.0)
        y = MIM_Y + index * pitch + middle
        d.box(top, "TopMetal1", MIM_X + MIM_SIDE - 1.0, y - 5.0, MIM_X + pitch + 1.0, y + 5.0)

    # join bottom plates to output
    low, high = out_line
    d.via(top, "Metal2", "Metal5", MIM_X - 3.6, low, MIM_X - 2.4, high)
    d.box(top, "Metal5", MIM_X - 3.6, low, MIM_X - 0.4, high)

    # join top plates to resistor
    low, high = z_line
    d.box(top, "TopMetal1", RESISTOR_X - 0.5, low, MIM_X + 1.4, high)


def draw_opamp(drawing):
    top = drawing.layout.create_cell("aaf_opamp")
    columns = AmpColumns(drawing, top)
    draw_pair(drawing, top, columns)
    draw_loads(drawing, top, columns)
    z_line = draw_output(drawing, top, columns)
    out_line = draw_supply(drawing, top, columns)
    draw_capacitors(drawing, top, out_line, z_line)
    columns.draw()

    # label ports at bottom edge
    for net in AMP_PORTS:
        drawing.label(top, "Metal3", net, AMP_COLUMNS[net] + AMP_BUS / 2, 0.5)
    return top


# Ladder and divider -------------------------------------------------------------------------------

LADDER_UNIT = {"w": "1u", "l": "33.17u", "b": 0}
DIVIDER_UNIT = {"w": "2u", "l": "5.07u", "b": 0}
LADDER_PITCH = 2.0
DIVIDER_PITCH = 3.0
OTHER = {"top": "bottom", "bottom": "top"}

# Column order of C1, C2 and C3 (4:2:1), one node a column. Mirroring it puts every node's
# centroid on the array's centre.
LADDER_HALF = [1, 2, 1, 1, 2, 1, 3]
LADDER_COLUMNS = LADDER_HALF + LADDER_HALF[::-1]
CAP_NETS = {1: ("N1", "VSS"), 2: ("N2", "OUT"), 3: ("N3", "VSS")}
CAP_ROWS = 12


class ResistorRow:
    """A row of one rppd unit at a fixed pitch, every unit in the same orientation"""

    def __init__(self, drawing, cell, params, x, y, pitch, count):
        self.drawing, self.cell = drawing, cell
        unit = drawing.pcell("rppd", **params)
        self.bottom, self.top = sorted(drawing.shapes_of(unit, "Metal1"), key=lambda box: box[1])
        self.xs = [x + index * pitch for index in range(count)]
        self.y = y
        for unit_x in self.xs:
            drawing.place(cell, unit, unit_x, y)

    def terminal(self, position, side):
        x1, y1, x2, y2 = self.top if side == "top" else self.bottom
        x = self.xs[position]
        return (x + x1, self.y + y1, x + x2, self.y + y2)

    def centre(self, position):
        x1, _, x2, _ = self.terminal(position, "top")
        return (x1 + x2) / 2

    def link(self, first, second, side):
        """Metal1 link between the terminals of two neighbouring units"""
        x1, y1, _, y2 = self.terminal(min(first, second), side)
        _, _, x2, _ = self.terminal(max(first, second), side)
        self.drawing.box(self.cell, "Metal1", x1, y1, x2, y2)

    def short(self, position, rail_y):
        """Metal1 over a whole dummy, from the VSS rail to its far terminal"""
        x1, _, x2, _ = self.terminal(position, "bottom")
        _, _, _, top = self.terminal(position, "top")
        self.drawing.box(self.cell, "Metal1", x1, rail_y, x2, top)

    def riser(self, position, side, y, top="Metal2", half=0.4):
        """Via from a terminal up to a metal, then a wire of that metal to height y"""
        x1, y1, x2, y2 = self.terminal(position, side)
        middle = (x1 + x2) / 2
        self.drawing.via(self.cell, "Metal1", top, middle - half, y1, middle + half, y2)
        self.drawing.box(self.cell, top, middle - half, min(y1, y), middle + half, max(y2, y))
        return middle


def series_links(chain, first_side="top"):
    """Links along a chain of positions, alternately on the two ends of the units"""
    side, links = first_side, []
    for first, second in zip(chain, chain[1:]):
        links.append((first, second, side))
        side = OTHER[side]
    return links


def substrate_ties(drawing, cell, x1, x2, rail_y, step):
    """VSS rail on Metal1 with a ptap1 every step under it"""
    tie = drawing.pcell("ptap1", w="1u", l="1u")
    drawing.box(cell, "Metal1", x1, rail_y, x2, rail_y + 1.0)
    x = x1
    while x + 1.0 <= x2:
        drawing.place(cell, tie, x, rail_y - 0.7)
        x += step


def capacitor_grid():
    """Fixed units in their columns, inside dummy columns tied to VSS"""
    dummy = ("VSS", "VSS")
    ring = [dummy] + [None] * len(LADDER_COLUMNS) + [dummy]
    line = [dummy] + [CAP_NETS[kind] for kind in LADDER_COLUMNS] + [dummy]
    return [ring] + [line] * CAP_ROWS + [ring]


def bus_to(drawing, row, position, side, bus):
    """Metal2 riser from a terminal onto a bus under the array"""
    middle = row.riser(position, side, bus.y2)
    # Keep the stack 1.3 um wide, so that its via arrays stay at three columns (Vn.b1).
    half = 0.65 if bus.layer == "TopMetal1" else 0.4
    drawing.via(row.cell, "Metal2", bus.layer, middle - half, bus.y1, middle + half, bus.y2)
    bus.reach(middle - half, middle + half)


def draw_ladder(drawing):
    d = drawing
    cell = d.layout.create_cell("aaf_ladder")

    # draw capacitor array and buses
    # The order puts the VSS bus between N3 and the other nodes, which keeps the coupling into the
    # amplifier's input low.
    grid = capacitor_grid()
    top_buses, bottom_buses = bus_rows(["N1", "N2", "VSS", "N3"], ["VSS", "OUT"], 0.0)
    every_bus = list(top_buses.values()) + list(bottom_buses.values())
    mim_array(d, cell, grid, 0, 0, top_buses, bottom_buses)
    columns, height = len(grid[0]), len(grid) * UNIT_PITCH - UNIT_GAP
    lowest = min(bus.y1 for bus in every_bus)

    # bridge dummy rows along the ring
    # Their plates reach VSS through the dummy columns, so no VSS stripe runs over an active unit.
    unit = d.pcell("cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
    for row in (0, len(grid) - 1):
        middle = row * UNIT_PITCH + UNIT_SIDE / 2
        for column in range(1, columns - 1):
            d.place(cell, unit, column * UNIT_PITCH, row * UNIT_PITCH)
        for column in range(columns - 1):
            x = column * UNIT_PITCH + UNIT_SIDE
            bridge(d, cell, x - 1.0, middle - DROP, x + UNIT_GAP + 1.0, middle + DROP)

    # place resistor strips, a dummy at each end
    counts = {"R1": 10, "R2": 18, "R3": 18}
    starts, total = {}, 0
    for name, count in counts.items():
        starts[name] = total + 1
        total += count + 2
    row_y = lowest - float(LADDER_UNIT["l"].rstrip("u")) - 6.5
    row = ResistorRow(d, cell, LADDER_UNIT, 10.0, row_y, LADDER_PITCH, total)
    rail_y = row_y - 2.5

    # link units inside each strip
    ends = {}
    for name, count in counts.items():
        units = list(range(starts[name], starts[name] + count))
        links = series_links(units)
        for first, second, side in links:
            row.link(first, second, side)
        ends[name] = (units[0], OTHER[links[0][2]]), (units[-1], OTHER[links[-1][2]])

    # short dummies to the VSS rail, which rises to both ground buses
    substrate_ties(d, cell, row.xs[0] - 2.0, row.xs[-1] + 3.0, rail_y, 8.0)
    dummies = [start + offset for name, start in starts.items() for offset in (-1, counts[name])]
    for index, dummy in enumerate(dummies):
        row.short(dummy, rail_y)
        bus_to(d, row, dummy, "bottom", (top_buses if index % 2 == 0 else bottom_buses)["VSS"])

    # join strip ends to the node buses
    # The N3 bus then runs from the end of R3 to the middle columns only, clear of R1 and the input.
    for name, end, node in (("R1", 1, "N1"), ("R2", 0, "N1"), ("R2", 1, "N2"), ("R3", 0, "N2"), ("R3", 1, "N3")):
        position, side = ends[name][end]
        bus_to(d, row, position, side, top_buses[node])

    # bring the input to the bottom edge, away from N3
    edge = rail_y - 1.5
    position, side = ends["R1"][0]
    middle = row.riser(position, side, edge)
    d.label(cell, "Metal2", "IN", middle, edge + 0.2)

    # draw buses, labelled at their right ends
    for bus in every_bus:
        bus.draw(d, cell)
    for net in ("N1", "N2", "N3", "VSS", "OUT"):
        bus = top_buses[net] if net in top_buses else bottom_buses[net]
        d.label(cell, bus.layer, net, bus.x2 - 1.5, (bus.y1 + bus.y2) / 2)

    # block fill over array and buses
    no_fill(d, cell, -0.6, lowest, columns * UNIT_PITCH - UNIT_GAP + 0.6, height + 0.6)
    return cell


def draw_divider(drawing):
    d = drawing
    cell = d.layout.create_cell("aaf_divider")

    # RF and RG interleaved about the centre, a dummy at each end
    half = ["G", "F", "G"] * 7
    pattern = half + ["G"] + half[::-1]
    row = ResistorRow(d, cell, DIVIDER_UNIT, 0.0, 0.0, DIVIDER_PITCH, len(pattern) + 2)
    positions = {kind: [index + 1 for index, unit in enumerate(pattern) if unit == kind] for kind in "FG"}

    # one chain from OUT through RF to INN, then through RG to VMB
    chain = positions["F"][::-1] + positions["G"]
    links = series_links(chain)
    junction = len(positions["F"]) - 1

    # neighbours by Metal1, the rest on two tracks per side
    _, top_y1, _, top_y2 = row.terminal(0, "top")
    _, bottom_y1, _, bottom_y2 = row.terminal(0, "bottom")
    track_y = {
        ("top", 0): ("Metal2", top_y2 + 0.8, top_y2 + 1.3),
        ("top", 1): ("Metal3", top_y2 + 1.9, top_y2 + 2.4),
        ("bottom", 0): ("Metal2", bottom_y1 - 1.3, bottom_y1 - 0.8),
        ("bottom", 1): ("Metal3", bottom_y1 - 2.4, bottom_y1 - 1.9),
    }
    tracks = {"top": [[], []], "bottom": [[], []]}
    for first, second, side in sorted(links, key=lambda link: min(link[:2])):
        if abs(first - second) == 1:
            row.link(first, second, side)
            continue
        left, right = sorted((first, second))
        for index, track in enumerate(tracks[side]):
            if not track or track[-1][1] < left:
                track.append((left, right))
                break
        else:
            raise RuntimeError(f"no free track for units {left} to {right}")
        layer, y1, y2 = track_y[side, index]
        for position in (left, right):
            row.riser(position, side, y2 if side == "top" else y1, top=layer)
        d.box(cell, layer, row.centre(left) - 0.4, y1, row.centre(right) + 0.4, y2)

    # VSS rail with ties, dummies shorted to it
    rail_y = bottom_y1 - 4.5
    substrate_ties(d, cell, row.xs[0], row.xs[-1] + 2.0, rail_y, 8.0)
    for dummy in (0, len(row.xs) - 1):
        row.short(dummy, rail_y)
    d.label(cell, "Metal1", "VSS", row.xs[0] + 0.5, rail_y + 0.5)

    # ports on Metal4 out to the top and bottom edges
    bottom_edge, top_edge = rail_y - 1.5, top_y2 + 3.5
    ports = [
        ("OUT", chain[0], OTHER[links[0][2]]),
        ("INN", chain[junction + 1], links[junction][2]),
        ("VMB", chain[-1], OTHER[links[-1][2]]),
    ]
    for text, position, side in ports:
        edge = top_edge if side == "top" else bottom_edge
        middle = row.riser(position, side, edge, top="Metal4")
        d.label(cell, "Metal4", text, middle, edge - 0.2 if side == "top" else edge + 0.2)
    return cell


# Trim bank ----------------------------------------------------------------------------------------

TRIM_SCHEMATIC = ROOT / "circuits" / "aaf_trim.sp"
TRIM_BITS = 4
TRIM_ROWS = 5

# Column order of the C1, C2 and C3 groups, one family a column, mirrored about the C3 columns
TRIM_HALF = [1, 2, 1, 1, 2, 1, 1, 2, 1, 3]
TRIM_FAMILIES = TRIM_HALF + [3] + TRIM_HALF[::-1]

# A dummy strip of 3 um keeps its TopMetal1 wider than TM1.a after the cmim PCell's inset.
RING_WIDTH = 3.0

# Bits of the switch row from left to right, each with its steps forward (inverters, C1, C2, C3)
# or reversed. Bits 1 and 0 keep their C3 switches and risers near the middle, under the C3
# columns, and the inverters of the two bits in each half stand side by side, so the pin lines
# cross the CQ rows in two gaps only. The array is centred on the start of bit 0.
TRIM_ORDER = ((3, "reversed"), (1, "forward"), (0, "reversed"), (2, "forward"))

# Metal3 switch rails from the array down to the switches. Each local net of a bit
# (trimq, trimb) or of a group (its plate) keeps to one track shared with the other bits.
# N3 runs between VSS and a second VSS rail, the shield. The VDDQ and gate drive rails lie
# under VSS, on the switches' side, so none of them runs beside a ladder node's rail.
TRIM_TRACKS = ["plate", "OUT", "N2", "N1", "shield", "N3", "VSS", "VDDQ", "trimq", "trimb"]
TRIM_GLOBAL_NETS = ["OUT", "N3", "N2", "N1", "VSS", "VDDQ"]
TRIM_PORTS = ["OUT", "N3", "N2", "N1", "VSS"]
RAIL_WIDTH, RAIL_PITCH = 1.0, 2.0
TRIM_TAP = 0.3

# The TRIM pins run on Metal2 from the input inverters' gates straight down to the lower edge.
# Their two gate lines meet this far under the switch row.
PIN_JOIN = 2.0

# The PMOS ThickGateOx reaches 0.62 um past the active area, so devices stand 2.5 um apart to keep
# the 0.86 um of TGO.e between neighbours.
TRIM_SPACING = 2.5

# A riser 1.4 um wide holds one TopVia1 but at most three Via2 to Via4 columns, to avoid the wider
# spacing of V2.b1 to V4.b1 for larger arrays.
TRIM_RISER = 1.4

# The quiet supply lies under the switch row. RQ is one row of rppd units at the left end, and CQ
# is rows of NMOS gates beside it, each row on its own substrate tie strip with its gate bars
# joined by a Metal1 strap. The RQ units stand 1.4 um apart, which leaves 0.5 um between their
# SalBlock shapes (Sal.b 0.42 um).
QUIET_PITCH = 1.4
QUIET_DROP = 1.0
CQ_SPACING = 2.5

# tie strip, its gap to the gates, gap from a gate bar to the next strip
CQ_TIE, CQ_TIE_GAP, CQ_BAR_GAP = 1.0, 1.0, 0.6

# clearance of the pin lines through the CQ rows
CQ_CLEAR = 1.5

# CQ rows below the switch row, clear of its n-wells and pin joins
QUIET_BELOW_ROW = 4.0
# VDDQ's clamp sits under RQ's supply end, its n-well this far below the substrate tie strip
CLAMP_BELOW, CLAMP_OFFSET = 3.0, 3.0


def read_schematic(path=TRIM_SCHEMATIC):
    """Switches, MOS capacitors and resistors by instance name, and the unit count of each plate group"""
    switches, capacitors, resistors, units = {}, {}, {}, Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        name = fields[0]
        nodes = [field for field in fields[1:] if "=" not in field]
        nodes, model = nodes[:-1], nodes[-1]
        values = dict(field.split("=") for field in fields[1:] if "=" in field)
        if model == "cap_cmim":
            units[nodes[0]] += 1
            continue
        w, l = (float(values[key].rstrip("u")) for key in ("w", "l"))
        if model == "rppd":
            resistors[name] = (*nodes, w, l)
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            drain, gate, source, bulk = nodes
            kind = "pmosHV" if "pmos" in model else "nmosHV"
            device = (drain, gate, source, kind, w, l, int(values.get("ng", 1)))

            # A MOS with drain, source and body on one net is a gate capacitor.
            if drain == source == bulk:
                capacitors[name] = device
            else:
                switches[name] = device
        else:
            raise RuntimeError(f"{path.name}: no drawing for {model} ({name})")
    return switches, capacitors, resistors, units


def series_chain(resistors):
    """Resistors in order along their single series chain, as (name, first node, last node)"""
    ends = {first: (name, second) for name, (first, second, *_) in resistors.items()}
    seconds = {second for first, second, *_ in resistors.values()}
    starts = [node for node in ends if node not in seconds]
    if len(starts) != 1 or len(ends) != len(resistors):
        raise RuntimeError("the resistors of the trim bank do not form one series chain")
    chain, node = [], starts[0]
    while node in ends and len(chain) < len(resistors):
        name, node = ends[node]
        chain.append(name)
    if len(chain) != len(resistors):
        raise RuntimeError("the resistors of the trim bank do not form one series chain")
    return chain, starts[0], node


def track_of(net):
    if net in TRIM_TRACKS:
        return net
    for prefix in ("trimq", "trimb"):
        if net.startswith(prefix):
            return prefix
    if net.startswith("TRIM"):
        raise RuntimeError(f"pin {net} has no rail")
    return "plate"


def plate_nets(group):
    """Top and bottom plate of a unit in the group"""
    return (group, "OUT" if group.startswith("c2") else "VSS")


def plate_grid(units):
    """Point-symmetric map of the groups, grid[row][column], row 0 at the bottom"""
    centre_row, centre_column = TRIM_ROWS // 2, len(TRIM_FAMILIES) // 2
    grid = [[None] * len(TRIM_FAMILIES) for _ in range(TRIM_ROWS)]
    grid[centre_row][centre_column] = "c3_0"
    for family in (1, 2, 3):
        pairs = {group: (count - (group == "c3_0")) // 2 for group, count in units.items()
                 if group.startswith(f"c{family}_")}
        pairs = {group: count for group, count in pairs.items() if count}

        # Sort the family's half of the array by distance from the centre
        half = [(row, column) for row in range(TRIM_ROWS) for column, kind in enumerate(TRIM_FAMILIES)
                if kind == family and (row, column) < (centre_row, centre_column)]
        half.sort(key=lambda place: (math.hypot(place[0] - centre_row, place[1] - centre_column),
                                     math.atan2(place[0] - centre_row, place[1] - centre_column)))
        if len(half) != sum(pairs.values()):
            raise RuntimeError(f"C{family} has {2 * sum(pairs.values())} paired units for {2 * len(half)} places")

        # Deal the pairs in proportion to the group sizes, so every group sees every radius
        total = sum(pairs.values())
        dealt = Counter()
        for step, (row, column) in enumerate(half):
            group = max(pairs, key=lambda name: (pairs[name] * (step + 0.5) / total - dealt[name], -pairs[name]))
            dealt[group] += 1
            grid[row][column] = group
            grid[TRIM_ROWS - 1 - row][len(TRIM_FAMILIES) - 1 - column] = group
    return grid


def dummy_ring(d, cell, x0, y0, rows, columns):
    """Narrow dummies around a unit array, joined along the ring; returns its two lower corners"""
    outer = UNIT_GAP + RING_WIDTH
    xs = [x0 - outer] + [x0 + column * UNIT_PITCH for column in range(columns + 1)]
    ys = [y0 - outer] + [y0 + row * UNIT_PITCH for row in range(rows + 1)]
    widths = [RING_WIDTH] + [UNIT_SIDE] * columns + [RING_WIDTH]
    heights = [RING_WIDTH] + [UNIT_SIDE] * rows + [RING_WIDTH]

    # Place strips in ring order
    last_x, last_y = columns + 1, rows + 1
    places = [(i, 0) for i in range(last_x)] + [(last_x, j) for j in range(last_y)]
    places += [(i, last_y) for i in range(last_x, 0, -1)] + [(0, j) for j in range(last_y, -1, -1)]
    strips = [(xs[i], ys[j], widths[i], heights[j]) for i, j in places]
    for x, y, w, h in strips[:-1]:
        d.place(cell, d.pcell("cmim", w=f"{w:g}u", l=f"{h:g}u"), x, y)

    # Bridge each strip to the next
    # The TopMetal1 bridge keeps 0.6 um inside the strip's long edges (MIM.e).
    for (ax, ay, aw, ah), (bx, by, bw, bh) in zip(strips, strips[1:]):
        if ay == by:
            x1, x2 = min(ax + aw, bx + bw) - 1.0, max(ax, bx) + 1.0
            d.box(cell, "TopMetal1", x1, ay + 0.6, x2, ay + ah - 0.6)
            d.box(cell, "Metal5", x1, ay - 0.6, x2, ay + ah + 0.6)
        else:
            y1, y2 = min(ay + ah, by + bh) - 1.0, max(ay, by) + 1.0
            d.box(cell, "TopMetal1", ax + 0.6, y1, ax + aw - 0.6, y2)
            d.box(cell, "Metal5", ax - 0.6, y1, ax + aw + 0.6, y2)
    return strips[0], strips[last_x]


class SwitchRow:
    """Switches side by side under the rails, each terminal on its own Metal2 tap"""

    def __init__(self, drawing, cell, y, rail_top):
        self.drawing, self.cell, self.y = drawing, cell, y
        self.rails = {track: (rail_top - index * RAIL_PITCH - RAIL_WIDTH, rail_top - index * RAIL_PITCH)
                      for index, track in enumerate(TRIM_TRACKS)}
        self.taps = []
        self.pins = {}

    def tap(self, net, x, y, width=TRIM_TAP):
        rail_bottom, rail_top = self.rails[track_of(net)]
        self.drawing.box(self.cell, "Metal2", x, y, x + width, rail_top)
        self.drawing.via(self.cell, "Metal2", "Metal3", x, rail_bottom, x + width, rail_top)
        self.taps.append((net, x, x + width))

    def mos(self, x, device):
        """One switch at x; returns the right edge of its active area"""
        drain, gate, source, kind, w, l, ng = device
        d = self.drawing
        mos = Mos(d, self.cell, kind, w, l, ng, x, self.y)

        # Tap every finger strip
        for index, (left, right) in enumerate(mos.strips):
            mos.strip_via(index, self.y, self.y + mos.height)
            self.tap(source if index % 2 == 0 else drain, (left + right) / 2 - TRIM_TAP / 2, self.y)

        # Carry the gate bar past the last strip
        # A pin's gate bar lies under the device, so that its line goes down and crosses no rail.
        pin = gate.startswith("TRIM")
        _, bar_bottom, _, bar_top = mos.gate_bar(top=not pin)
        gate_x = mos.strips[-1][1] + 0.45
        d.box(self.cell, "Metal1", mos.gates[-1][0], bar_bottom, gate_x + TRIM_TAP, bar_top)
        d.via(self.cell, "Metal1", "Metal2", gate_x, bar_bottom, gate_x + TRIM_TAP, bar_top)
        if pin:
            d.box(self.cell, "Metal2", gate_x, self.y - PIN_JOIN, gate_x + TRIM_TAP, bar_top)
            self.pins.setdefault(gate, []).append(gate_x)
        else:
            self.tap(gate, gate_x, bar_bottom)
        return mos.strips[-1][1] + 0.07

    def well_tap(self, name, net, x):
        d = self.drawing
        d.place(self.cell, d.pcell(name, w="1u", l="1u"), x, self.y)
        d.via(self.cell, "Metal1", "Metal2", x + 0.35, self.y + 0.2, x + 0.65, self.y + 0.8)
        self.tap(net, x + 0.35, self.y + 0.2)
        return x + 1.0

    def cluster(self, x, devices):
        """Substrate tie and NMOS, then the PMOS in one n-well with its ntap; returns the next free x"""
        x = self.well_tap("ptap1", "VSS", x) + 1.5
        for device in devices:
            if device[3] == "nmosHV":
                x = self.mos(x, device) + TRIM_SPACING

        # Add the PMOS and their n-well on VDDQ
        pmos = [device for device in devices if device[3] == "pmosHV"]
        x += 1.0
        well_left = x - 0.62
        for device in pmos:
            x = self.mos(x, device) + TRIM_SPACING
        x = self.well_tap("ntap1", "VDDQ", x - 1.0)
        height = max(w / ng for _, _, _, _, w, _, ng in pmos)
        self.drawing.box(self.cell, "NWell", well_left, self.y - 0.62, x + 0.62, self.y + height + 0.62)
        return x + 2.62

    def draw_pins(self, bottom):
        """Join each pin's gate lines under the row, then run its first line on to the lower edge"""
        d = self.drawing
        low = self.y - PIN_JOIN
        for pin, xs in self.pins.items():
            d.box(self.cell, "Metal2", min(xs), low, max(xs) + TRIM_TAP, low + TRIM_TAP)
            d.box(self.cell, "Metal2", min(xs), bottom, min(xs) + TRIM_TAP, low)
            d.label(self.cell, "Metal2", pin, min(xs) + TRIM_TAP / 2, bottom + 0.5)

    def draw_rails(self, left, right):
        spans = {}
        for net, x1, x2 in self.taps:
            low, high = spans.get(net, (x1, x2))
            spans[net] = (min(low, x1), max(high, x2))
        for net, (x1, x2) in spans.items():
            if net in TRIM_GLOBAL_NETS or net == "shield":
                x1, x2 = min(left, x1), max(right + 0.5, x2)
            else:
                x1, x2 = x1 - 0.5, x2 + 0.5
            rail_bottom, rail_top = self.rails[track_of(net)]
            self.drawing.box(self.cell, "Metal3", x1, rail_bottom, x2, rail_top)

    def riser(self, net, x, bus):
        """Wide Metal2 from the net's rail up to its array bus"""
        rail_bottom, rail_top = self.rails[track_of(net)]
        d = self.drawing
        d.box(self.cell, "Metal2", x, rail_bottom, x + TRIM_RISER, bus.y2)
        d.via(self.cell, "Metal2", "Metal3", x, rail_bottom, x + TRIM_RISER, rail_top)
        d.via(self.cell, "Metal2", bus.layer, x, bus.y1, x + TRIM_RISER, bus.y2)
        bus.reach(x, x + TRIM_RISER)
        self.taps.append((net, x, x + TRIM_RISER))

    def tie_shield(self, x):
        """Metal2 strap from the VSS rail across N3 to the shield rail"""
        d = self.drawing
        d.box(self.cell, "Metal2", x, self.rails["VSS"][0], x + TRIM_RISER, self.rails["shield"][1])
        for track in ("VSS", "shield"):
            rail_bottom, rail_top = self.rails[track]
            d.via(self.cell, "Metal2", "Metal3", x, rail_bottom, x + TRIM_RISER, rail_top)
            self.taps.append((track, x, x + TRIM_RISER))


def free_places(left, right, width, spacing, blocked, count):
    """Up to count places of a given width from left to right, clear of the blocked spans"""
    places, x = [], left
    while x + width <= right and len(places) < count:
        clashes = [high for low, high in blocked if x < high and x + width > low]
        if clashes:
            x = max(clashes)
        else:
            places.append(x)
            x += width + spacing
    return places


def draw_quiet_supply(d, cell, row, resistors, capacitors, clamp, left, right, top, blocked):
    """RQ from VDD at the left end and CQ in rows beside it, the highest gate strap at `top`.

    The CQ gates keep clear of the spans in `blocked`, and the VSS and VDDQ lines between RQ
    and CQ rise to the row's rails. Returns the lower edge of the leaf."""
    chain, supply, quiet = series_chain(resistors)
    if (supply, quiet) != ("VDD", "VDDQ"):
        raise RuntimeError(f"RQ runs from {supply} to {quiet}, not from VDD to VDDQ")
    sizes = {resistors[name][3:] for name in chain}
    if len(sizes) != 1:
        raise RuntimeError("RQ has units of more than one size")
    (w, l), = sizes
    gates = set(capacitors.values())
    if len(gates) != 1:
        raise RuntimeError("CQ has gates of more than one size")
    (_, gate, _, kind, gate_w, gate_l, fingers), = gates
    if gate != "VDDQ" or kind != "nmosHV":
        raise RuntimeError("CQ must be NMOS gates on VDDQ")

    # Measure one CQ gate
    probe = d.pcell(kind, w=f"{gate_w:g}u", l=f"{gate_l:g}u", ng=fingers)
    active = d.shapes_of(probe, "Activ")[0]
    width, height = active[2] - active[0], active[3] - active[1]
    strap = (height + 0.21, height + 0.51)
    pitch = CQ_TIE + CQ_TIE_GAP + height + 0.54 + CQ_BAR_GAP

    # Fill rows right of RQ and the supply lines, as many as the gates need
    rq_right = left + 0.2 + (len(chain) - 1) * QUIET_PITCH + 0.7
    drops = {"VSS": rq_right + 1.5, "VDDQ": rq_right + 2.5 + QUIET_DROP}
    start = drops["VDDQ"] + QUIET_DROP + 2.0
    places = free_places(start, right - 0.5, width, CQ_SPACING, blocked, len(capacitors))
    if not places:
        raise RuntimeError("no room for a CQ gate under the switch row")
    rows = math.ceil(len(capacitors) / len(places))
    base = top - strap[1] - CQ_TIE - CQ_TIE_GAP - (rows - 1) * pitch
    far = max(places) + width + 0.5

    # Place the gates, strips down to their row's tie
    names = sorted(capacitors, key=lambda name: int(name.rsplit("_", 1)[1]))
    for index, name in enumerate(names):
        row_index, column = divmod(index, len(places))
        y = base + row_index * pitch + CQ_TIE + CQ_TIE_GAP
        gate = Mos(d, cell, kind, gate_w, gate_l, fingers, places[column], y)
        gate.gate_bar(top=True)
        for strip_left, strip_right in gate.strips:
            d.box(cell, "Metal1", strip_left, y - CQ_TIE_GAP - 0.5, strip_right, y + 0.5)

    # Place RQ, its last unit's lower end level with the lowest gate strap
    # An even count of units leaves both ends at the bottom, VDD at the left corner.
    rq_y = base + CQ_TIE + CQ_TIE_GAP + strap[0] + 0.43
    units = ResistorRow(d, cell, {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, left + 0.2, rq_y, QUIET_PITCH,
                        len(chain))
    links = series_links(list(range(len(chain))))
    for first, second, side in links:
        units.link(first, second, side)
    if links[0][2] != "top" or links[-1][2] != "top":
        raise RuntimeError("RQ needs an even count of units to end at the bottom")
    quiet_end = units.terminal(len(chain) - 1, "bottom")[0]

    # Lay a tie strip and a gate strap along every row, the lowest strap from RQ's VDDQ end
    # Only the lowest tie strip runs on under RQ, which it ties, since a strip across the units
    # would cut their poly.
    for row_index in range(rows):
        y = base + row_index * pitch
        tie_left = drops["VSS"] - 0.5 if row_index else left
        d.place(cell, d.pcell("ptap1", w=f"{far - tie_left:.2f}u", l=f"{CQ_TIE:g}u"), tie_left, y)
        gate_y = y + CQ_TIE + CQ_TIE_GAP
        d.box(cell, "Metal1", drops["VDDQ"] if row_index else quiet_end, gate_y + strap[0], far, gate_y + strap[1])
        d.via(cell, "Metal1", "Metal2", drops["VSS"], y + 0.03, drops["VSS"] + QUIET_DROP, y + CQ_TIE - 0.03)
        d.via(cell, "Metal1", "Metal2", drops["VDDQ"], gate_y + strap[0], drops["VDDQ"] + QUIET_DROP,
              gate_y + strap[1])

    # Raise VSS and VDDQ to their rails
    for net, x in drops.items():
        row.tap(net, x, base + 0.03, width=QUIET_DROP)

    # Clamp VDDQ to VDD below RQ's supply end
    # The PMOS's left strip and gate go to VDD, its right strip and n-well to VDDQ.
    drain, gate, source, kind, clamp_w, clamp_l, clamp_fingers = clamp
    if {drain, gate} != {"VDD"} or source != "VDDQ" or kind != "pmosHV":
        raise RuntimeError("the clamp must be a PMOS from VDDQ to VDD with its gate on VDD")
    riser_x = units.centre(0)
    height = clamp_w / clamp_fingers
    clamp_y = base - CLAMP_BELOW - 0.62 - height
    mos = Mos(d, cell, kind, clamp_w, clamp_l, clamp_fingers, riser_x + CLAMP_OFFSET, clamp_y)
    bar_left, bar_bottom, bar_right, bar_top = mos.gate_bar(top=False)
    (vdd_left, vdd_right), (quiet_left, quiet_right) = mos.strips[0], mos.strips[-1]
    d.box(cell, "Metal1", vdd_left, bar_bottom, bar_right, bar_top)
    d.box(cell, "Metal1", vdd_left, bar_bottom, vdd_right, clamp_y + height / 2)
    for index in (0, len(mos.strips) - 1):
        mos.strip_via(index, clamp_y, clamp_y + height)
    d.box(cell, "Metal2", riser_x - 0.4, clamp_y, (vdd_left + vdd_right) / 2 + 0.15, clamp_y + height)

    # Tap the n-well and run VDDQ to its drop
    tap_x = quiet_right + 1.5
    d.place(cell, d.pcell("ntap1", w="1u", l="1u"), tap_x, clamp_y)
    d.via(cell, "Metal1", "Metal2", tap_x + 0.35, clamp_y + 0.2, tap_x + 0.65, clamp_y + 0.8)
    d.box(cell, "NWell", riser_x + CLAMP_OFFSET - 0.62, clamp_y - 0.62, tap_x + 1.62, clamp_y + height + 0.62)
    d.box(cell, "Metal2", (quiet_left + quiet_right) / 2 - 0.15, clamp_y, drops["VDDQ"] + QUIET_DROP, clamp_y + 1.0)
    d.box(cell, "Metal2", drops["VDDQ"], clamp_y, drops["VDDQ"] + QUIET_DROP, base + 0.53)

    # Bring VDD to the lower edge
    bottom = clamp_y - 0.62 - 1.5
    middle = units.riser(0, "bottom", bottom)
    d.label(cell, "Metal2", "VDD", middle, bottom + 0.5)

    rq_box = (left, rq_y - 0.61, rq_right, rq_y + l + 0.61)
    cq_box = (drops["VSS"], base, far, top)
    for name, (x1, y1, x2, y2), count in (("RQ", rq_box, len(chain)), ("CQ", cq_box, len(capacitors))):
        print(f"aaf_trim: {name}, {count} units in {x2 - x1:.1f} x {y2 - y1:.1f} um ({(x2 - x1) * (y2 - y1):.0f} um2)")
    return bottom


def draw_trim(drawing):
    d = drawing
    top = d.layout.create_cell("aaf_trim")
    switches, capacitors, resistors, units = read_schematic()
    groups = plate_grid(units)

    # Set the buses under the ring, the short C3 buses nearest the array
    plates = [f"c{kind}_{bit}" for kind in (3, 2, 1) for bit in range(TRIM_BITS)]
    top_buses, bottom_buses = bus_rows(plates, ["VSS", "OUT"], -UNIT_GAP - RING_WIDTH)
    buses = {**top_buses, **bottom_buses}
    lowest = min(bus.y1 for bus in buses.values())

    # Set the rails under the buses
    rail_top = lowest - 4.0
    row_y = rail_top - len(TRIM_TRACKS) * RAIL_PITCH - 6.0
    row = SwitchRow(d, top, row_y, rail_top)

    # Join VSS and OUT to their buses
    x = 1.0
    row.tie_shield(x)
    for net in ("VSS", "OUT"):
        row.riser(net, x, buses[net])
        x += TRIM_RISER + 1.5

    members = {"inverters": ["Xinv{}n", "Xdrv{}n", "Xinv{}p", "Xdrv{}p"],
               1: ["Xs1_{}n", "Xt1_{}", "Xs1_{}p"],
               2: ["Xs2_{}n", "Xh2_{}n", "Xs2_{}p", "Xh2_{}p"],
               3: ["Xs3_{}n", "Xt3_{}", "Xs3_{}p"]}
    for bit, order in TRIM_ORDER:
        if bit == 0:
            middle = x
        steps = ["inverters", 1, 2, 3]
        for step in reversed(steps) if order == "reversed" else steps:
            devices = [switches[name.format(bit)] for name in members[step]]
            if step == "inverters":
                # Draw the bit's input inverter and gate driver
                x = row.cluster(x, devices)
            else:
                # Draw the group's riser and switches
                plate = f"c{step}_{bit}"
                row.riser(plate, x, buses[plate])
                x = row.cluster(x + TRIM_RISER + 1.5, devices)

    row.tie_shield(x)
    row_end = x + TRIM_RISER

    # Centre the unit array over the middle of the row
    x0 = middle - len(TRIM_FAMILIES) // 2 * UNIT_PITCH - UNIT_SIDE / 2
    grid = [[plate_nets(group) for group in line] for line in groups]
    mim_array(d, top, grid, x0, 0.0, top_buses, bottom_buses)
    corners = dummy_ring(d, top, x0, 0.0, TRIM_ROWS, len(TRIM_FAMILIES))

    # Tie the ring to the VSS bus at its lower corners
    # The stack is 1.3 um wide, which keeps its Via3 and Via4 arrays at three columns (V3.b1, V4.b1).
    vss = bottom_buses["VSS"]
    for x, y, width, _ in corners:
        centre = x + width / 2
        d.box(top, "TopMetal1", x + 0.6, vss.y1, x + width - 0.6, y + 1.0)
        d.box(top, "Metal5", x - 0.6, vss.y1, x + width + 0.6, y)
        d.via(top, "Metal3", "TopMetal1", centre - 0.65, vss.y1, centre + 0.65, vss.y2)
        vss.reach(centre - 0.65, centre + 0.65)
    for bus in buses.values():
        bus.draw(d, top)

    # Draw the quiet supply under the row, clear of the pin lines
    outer = UNIT_GAP + RING_WIDTH
    left, right = x0 - outer, x0 + len(TRIM_FAMILIES) * UNIT_PITCH - UNIT_GAP + outer
    blocked = [(min(xs) - CQ_CLEAR, min(xs) + TRIM_TAP + CQ_CLEAR) for xs in row.pins.values()]
    bottom = draw_quiet_supply(d, top, row, resistors, capacitors, switches["XDQ"], left, right, row_y - QUIET_BELOW_ROW,
                               blocked)
    row.draw_pins(bottom)
    row.draw_rails(0.0, row_end)

    # Label the ports at the left edge
    for net in TRIM_PORTS:
        rail_bottom, rail_top = row.rails[net]
        d.label(top, "Metal3", net, 0.5, (rail_bottom + rail_top) / 2)

    # Block fill over the array and its buses
    no_fill(d, top, x0 - outer - 0.6, lowest, x0 + len(TRIM_FAMILIES) * UNIT_PITCH - UNIT_GAP + outer + 0.6,
            TRIM_ROWS * UNIT_PITCH - UNIT_GAP + outer + 0.6)
    return top


# Core -------------------------------------------------------------------------------------------

LEAVES = (("aaf_opamp", "draw_opamp"), ("aaf_divider", "draw_divider"), ("aaf_ladder", "draw_ladder"),
          ("aaf_trim", "draw_trim"))
LEAF_GAP = 50.0


def mim_area(drawing, cell):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in drawing.shapes_of(cell, "MIM"))


def device_count(cell):
    return sum(1 for instance in cell.each_inst() if instance.cell.basic_name() not in ("ptap1", "ntap1", "via_stack"))


def main():
    drawing = Drawing()
    core = drawing.layout.create_cell("aaf_core")
    x = 0.0
    for name, function in LEAVES:
        print(f"drawing {name}")
        cell = globals()[function](drawing)
        drawing.write(cell, OUTPUT / f"{name}.gds")
        box = cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, MIM {mim_area(drawing, cell):.0f} um2, "
              f"{device_count(cell)} devices")

        # Place the leaves side by side for the plot.
        core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + LEAF_GAP
    drawing.write(core, OUTPUT / "aaf_core.gds")
    print(f"aaf_core: MIM {mim_area(drawing, core):.0f} um2 in all")


if __name__ == "__main__":
    main()
