#!/usr/bin/env python3
"""Drawn filter core"""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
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
        self.devices = 0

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
        if child.basic_name() not in ("ptap1", "ntap1", "via_stack"):
            self.devices += 1
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        return parent.insert(pya.CellInstArray(child.cell_index(), transform))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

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
TOP_STRIPE, TOP_STRIPE_PITCH = 2.0, 4.0
BOTTOM_STRIPE, BOTTOM_STRIPE_PITCH = 1.0, 1.6
TOP_BUS, BOTTOM_BUS = 3.0, 2.0


def mim_array(d, cell, grid, x0, y0, order):
    """Unit cmim array from grid[row][column] = (top net, bottom net), row 0 at the bottom.

    Each column carries one TopMetal2 stripe for every top-plate net in it and one Metal4 stripe
    for every bottom-plate net; a unit drops a via onto the stripe of its own net. The stripes run
    down past the array onto horizontal buses, TopMetal1 for top plates and Metal3 for bottom
    plates. Returns {net: (layer, y1, y2)} of the buses, which span the array's width from x0."""
    unit = d.pcell("cmim", w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
    rows, columns = len(grid), len(grid[0])
    placed = {(row, column): nets for row, line in enumerate(grid) for column, nets in enumerate(line) if nets}
    tops = [net for net in order if any(top == net for top, _ in placed.values())]
    bottoms = [net for net in order if any(bottom == net for _, bottom in placed.values())]

    # Metal3 buses of the bottom plates right under the array, TopMetal1 buses of the top plates
    # below them, so a via stack from underneath to a top bus meets no Metal3 bus on its way
    buses, y = {}, y0 - 1.0
    for net in bottoms:
        buses[net] = ("Metal3", y - BOTTOM_BUS, y)
        y -= BOTTOM_BUS + 1.0
    y -= 2.0
    for net in tops:
        buses[net] = ("TopMetal1", y - TOP_BUS, y)
        y -= TOP_BUS + 2.0
    width = columns * UNIT_PITCH

    for layer, y1, y2 in buses.values():
        d.box(cell, layer, x0, y1, x0 + width, y2)

    for column in range(columns):
        left = x0 + column * UNIT_PITCH
        column_tops = [net for net in tops if any(placed.get((row, column), ("", ""))[0] == net for row in range(rows))]
        column_bottoms = [net for net in bottoms if any(placed.get((row, column), ("", ""))[1] == net for row in range(rows))]
        top_x = {net: left + 1.0 + index * TOP_STRIPE_PITCH for index, net in enumerate(column_tops)}
        bottom_x = {net: left + 1.0 + index * BOTTOM_STRIPE_PITCH for index, net in enumerate(column_bottoms)}
        if len(column_tops) * TOP_STRIPE_PITCH > UNIT_SIDE or len(column_bottoms) * BOTTOM_STRIPE_PITCH > UNIT_SIDE:
            raise RuntimeError(f"column {column} holds too many nets for its stripes")
        array_top = y0 + rows * UNIT_PITCH

        # stripes down to the buses
        for net, x in top_x.items():
            d.box(cell, "TopMetal2", x, buses[net][1], x + TOP_STRIPE, array_top - 2.0)
            d.via(cell, "TopMetal1", "TopMetal2", x, buses[net][1], x + TOP_STRIPE, buses[net][2])
        for net, x in bottom_x.items():
            d.box(cell, "Metal4", x, buses[net][1], x + BOTTOM_STRIPE, array_top - 2.0)
            d.via(cell, "Metal3", "Metal4", x, buses[net][1], x + BOTTOM_STRIPE, buses[net][2])

        # units and their drops
        for row in range(rows):
            if (row, column) not in placed:
                continue
            top, bottom = placed[row, column]
            bottom_y = y0 + row * UNIT_PITCH
            d.place(cell, unit, left, bottom_y)
            middle = bottom_y + UNIT_SIDE / 2
            x = top_x[top]
            d.via(cell, "TopMetal1", "TopMetal2", x, middle - 5.0, x + TOP_STRIPE, middle + 5.0)
            x = bottom_x[bottom]
            d.via(cell, "Metal4", "Metal5", x, middle - 5.0, x + BOTTOM_STRIPE, middle + 5.0)
    return buses


# Leaves -------------------------------------------------------------------------------------------


def main():
    drawing = Drawing()
    print("no leaf is drawn yet")


if __name__ == "__main__":
    main()
