#!/usr/bin/env python3
"""Latch-up, wide-metal and capacitor placement measurements"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer, datatype
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0
# metals, wider than (um), parallel run above (um), least space (um)
WIDE_SPACE = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]
# spaces are searched up to this multiple of the rule's value
SEARCH = 4.0
RESOLUTION = 0.005

# conductors of the capacitor nets, each joined to the next
MIM = (36, 0)
STACK = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
LABEL_DATATYPE = 25
# a unit with no other MIM shape this close (um) on some side lies on the array's edge
EDGE_REACH = 5.0
# a plate whose net stays this close (um) to its own unit is left open
OPEN_MARGIN = 2.0
MEASUREMENTS = ["ties", "spaces", "placement"]
CAPACITOR_MODEL = "cap_cmim"


class RuleError(Exception):
    """A layout that can't be measured."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance (um) of any N+ area outside an n-well from its nearest substrate tie, and where, or None"""
    activ, select, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    exposed = activ - select - well
    ties = (activ & select) - well
    if exposed.is_empty():
        return None
    centre = exposed.bbox().center()
    if ties.is_empty():
        return math.inf, (centre.x * layout.dbu, centre.y * layout.dbu)
    dbu = layout.dbu

    # Bisect on the sizing of the ties, octagonal as in the kit's own deck.
    low, high = 0.0, 1.0
    while not (exposed - ties.sized(round(high / dbu))).is_empty():
        low, high = high, high * 2
        if high > 1e4:
            return math.inf, (centre.x * dbu, centre.y * dbu)
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (exposed - ties.sized(round(middle / dbu))).is_empty():
            high = middle
        else:
            low = middle
    farthest = (exposed - ties.sized(round(low / dbu))).bbox().center()
    return high, (farthest.x * dbu, farthest.y * dbu)


def wide_space(layout, cell, metal, width, run, bound):
    """Smallest space (um) beside lines wider than `width` over a parallel run above `run`, or None"""
    shapes = region(layout, cell, METALS[metal])
    if shapes.is_empty():
        return None
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # Shielding is off, because with it a wide line that is also in `shapes` hides its wide neighbour.
    pairs = shapes.separation_check(wide, round(SEARCH * bound / dbu), False, db.Metrics.Projection, None,
                                    round(run / dbu) + 1, None, False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return min(distances) if distances else None


class Nets:
    """Flat connectivity of the capacitor plates and their wiring, with the port labels on each net"""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(cell.name)
        mim = region(layout, cell, MIM)
        for name, layer in STACK.items():
            shapes = region(layout, cell, layer)
            # Leave out TopVia1 over the MIM, which would otherwise read as a short between the plates.
            if name == "TopVia1":
                shapes -= mim
            top.shapes(flat.layer(*layer)).insert(shapes)

        # extract nets
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        self.layers = {name: self.l2n.make_layer(flat.layer(*layer), name) for name, layer in STACK.items()}
        names = list(STACK)
        for name in names:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        # read port labels from the top cell
        self.labels = {}
        for name in names:
            if "Via" in name:
                continue
            index = layout.find_layer(STACK[name][0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                net = self.l2n.probe_net(self.layers[name], shape.text_trans.disp)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)
        self.extents = {}

    def plate(self, unit, layer):
        """The net of the plate on `layer` over the unit polygon, or None where it is missing or left open"""
        overlap = self.layers[layer] & db.Region(unit)
        if overlap.is_empty():
            return None
        largest = max(overlap.each(), key=lambda polygon: polygon.area())
        piece = max(largest.decompose_convex(), key=lambda polygon: polygon.area())
        points = list(piece.each_point())
        inside = db.Point(round(sum(point.x for point in points) / len(points)),
                          round(sum(point.y for point in points) / len(points)))
        net = self.l2n.probe_net(self.layers[layer], inside)
        if net is None:
            return None
        reach = unit.bbox().enlarged(round(OPEN_MARGIN / self.dbu), round(OPEN_MARGIN / self.dbu))
        if net.cluster_id not in self.labels and self.extent(net).inside(reach):
            return None
        return net.cluster_id

    def extent(self, net):
        """Bounding box of a net over every layer"""
        if net.cluster_id not in self.extents:
            box = db.Box()
            for layer in self.layers.values():
                box += self.l2n.shapes_of_net(net, layer, True).bbox()
            self.extents[net.cluster_id] = box
        return self.extents[net.cluster_id]


def middle(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def on_edge(box, others, reach):
    """True when some side of the box has no other box within `reach` (dbu)"""
    probes = [db.Box(box.left - reach, box.bottom, box.left, box.top),
              db.Box(box.right, box.bottom, box.right + reach, box.top),
              db.Box(box.left, box.bottom - reach, box.right, box.bottom),
              db.Box(box.left, box.top, box.right, box.top + reach)]
    return any(not any(probe.overlaps(other) for other in others if other != box) for probe in probes)


def placement(layout, cell):
    """Capacitor groups of the cell by their pair of plate nets, with each centroid's distance from the array's centre"""
    units = list(region(layout, cell, MIM).each())
    if not units:
        return None
    dbu = layout.dbu
    boxes = [unit.bbox() for unit in units]
    extent = db.Box()
    for box in boxes:
        extent += box
    centre_x, centre_y = middle(extent)
    reach = round(EDGE_REACH / dbu)
    nets = Nets(layout, cell)

    # sort units by the nets of their plates
    groups, dummies = {}, []
    for unit, box in zip(units, boxes):
        top, bottom = nets.plate(unit, "TopMetal1"), nets.plate(unit, "Metal5")
        if top is None or bottom is None or top == bottom:
            dummies.append(box)
        else:
            groups.setdefault((top, bottom), []).append(box)

    # name nets by their labels, the rest by index
    order = sorted(groups, key=lambda key: (-len(groups[key]), min(middle(box)[::-1] for box in groups[key])))
    names, unlabelled = {}, 0
    for key in order:
        for net in key:
            if net in names:
                continue
            if net in nets.labels:
                names[net] = "=".join(sorted(nets.labels[net]))
            else:
                unlabelled += 1
                names[net] = f"net{unlabelled}"

    # measure each group
    found = []
    for key in order:
        members = groups[key]
        x = sum(middle(box)[0] for box in members) / len(members)
        y = sum(middle(box)[1] for box in members) / len(members)
        offset = math.hypot(x - centre_x, y - centre_y) * dbu
        edge = sum(1 for box in members if on_edge(box, boxes, reach))
        found.append(("/".join(names[net] for net in key), len(members), offset, edge))
    dummy_edge = sum(1 for box in dummies if on_edge(box, boxes, reach))
    return {"shapes": len(units), "centre": (centre_x * dbu, centre_y * dbu), "groups": found,
            "dummies": len(dummies), "dummy_edge": dummy_edge}


def report_ties(layout, cell):
    name = cell.name
    found = tie_distance(layout, cell)
    if found is None:
        print(f"{name}: no N+ area outside an n-well")
        return None
    distance, (x, y) = found
    verdict = "met" if distance <= TIE_REACH else "over the bound"
    print(f"{name}: N+ area outside an n-well lies at most {distance:.3f} um from a substrate tie, "
          f"near ({x:.1f}, {y:.1f}) (LU.b bound {TIE_REACH:g} um, {verdict})")
    return distance


def report_spaces(layout, cell):
    name = cell.name
    worst = None
    for metals, width, run, bound in WIDE_SPACE:
        for metal in metals:
            space = wide_space(layout, cell, metal, width, run, bound)
            if space is None:
                continue
            margin = space - bound
            verdict = "met" if margin >= -1e-9 else "under the bound"
            print(f"{name}: {metal} space beside lines wider than {width:g} um over runs above {run:g} um: "
                  f"{space:.3f} um (bound {bound:g} um, {verdict})")
            if worst is None or margin < worst[0]:
                worst = (margin, metal, width, run, space, bound)
    if worst is None:
        print(f"{name}: no wide line has a neighbour within {SEARCH:g} times its bound")
    return worst


def netlist_groups(path):
    """Unit counts of the MIM capacitor groups in each subcircuit of a SPICE netlist, largest first"""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # gather units and terminal counts per subcircuit
    cells, name = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = {"ports": set(fields[2:]), "units": [], "uses": {}}
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            # Count device terminals only, so that an open plate with parasitics still reads as open.
            nodes = [field for field in fields[1:] if "=" not in field]
            cell = cells[name]
            for node in nodes[:-1]:
                cell["uses"][node] = cell["uses"].get(node, 0) + 1
            if nodes[-1] == CAPACITOR_MODEL and len(nodes) == 3:
                cell["units"].append(tuple(nodes[:2]))

    # drop shorted and floating units, as the layout's dummies are
    groups = {}
    for name, cell in cells.items():
        counts = {}
        for top, bottom in cell["units"]:
            floating = any(node not in cell["ports"] and cell["uses"][node] == 1 for node in (top, bottom))
            if top != bottom and not floating:
                counts[top, bottom] = counts.get((top, bottom), 0) + 1
        groups[name] = sorted(counts.values(), reverse=True)
    return groups


def check_netlist(name, found, groups):
    """Fail unless the layout's groups have the unit counts of the extracted netlist's"""
    if name not in groups:
        raise RuleError(f"{name}: the netlist holds no subcircuit of this name")
    drawn = sorted((count for _, count, _, _ in found["groups"]), reverse=True) if found else []
    if drawn != groups[name]:
        raise RuleError(f"{name}: capacitor groups of {drawn} units in the GDS against {groups[name]} in the netlist")
    print(f"{name}: the extracted netlist has the same {counted(len(drawn), 'capacitor group')}")


def counted(count, word, words=None):
    return f"{count} {word if count == 1 else words or word + 's'}"


def report_placement(layout, cell, netlist=None):
    """Worst group of the cell as (offset, cell, group), or None"""
    name = cell.name
    found = placement(layout, cell)
    if found is None:
        print(f"{name}: no MIM")
    else:
        x, y = found["centre"]
        print(f"{name}: {counted(found['shapes'], 'MIM shape')} about ({x:.3f}, {y:.3f}), "
              f"{counted(len(found['groups']), 'capacitor group')}, {counted(found['dummies'], 'dummy', 'dummies')} "
              f"({found['dummy_edge']} on the edge)")
        for group, count, offset, edge in found["groups"]:
            print(f"{name}: {group}, {counted(count, 'unit')}: centroid {offset:.3f} um from the array centre, "
                  f"{edge} on the edge")
    if netlist is not None:
        check_netlist(name, found, netlist)
    if found is None or not found["groups"]:
        return None
    group, _, offset, _ = max(found["groups"], key=lambda group: group[2])
    return offset, name, group


def measure(path, measurements=MEASUREMENTS, netlist=None):
    layout, cell = load(path)
    steps = {"ties": report_ties, "spaces": report_spaces,
             "placement": lambda layout, cell: report_placement(layout, cell, netlist)}
    return {step: steps[step](layout, cell) for step in measurements}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--only", choices=MEASUREMENTS, action="append",
                        help="measure this only (repeat for more); every measurement by default")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose capacitor groups the layout's must match")
    arguments = parser.parse_args()
    measurements = [step for step in MEASUREMENTS if step in (arguments.only or MEASUREMENTS)]
    netlist = None if arguments.netlist is None else netlist_groups(arguments.netlist)
    reports = []
    for path in arguments.gds:
        print(f"measuring {path}")
        reports.append(measure(path, measurements, netlist))

    # worst over every cell
    if "ties" in measurements:
        ties = [report["ties"] for report in reports if report["ties"] is not None]
        if ties:
            print(f"tie_distance_um = {max(ties):.3f}")
        else:
            print("tie_distance_um: no N+ area outside an n-well in any cell")
    if "spaces" in measurements:
        spaces = [report["spaces"] for report in reports if report["spaces"] is not None]
        if spaces:
            margin, metal, width, run, space, bound = min(spaces)
            print(f"wide_space_margin_um = {margin:.3f}")
            print(f"  at {metal}, {space:.3f} um beside a line wider than {width:g} um (bound {bound:g} um)")
        else:
            print("wide_space_margin_um: no wide line has a near neighbour in any cell")
    if "placement" in measurements:
        groups = [report["placement"] for report in reports if report["placement"] is not None]
        if groups:
            offset, name, group = max(groups, key=lambda group: group[0])
            print(f"centroid_offset_um = {offset:.3f}")
            print(f"  at {name}, group {group}")
        else:
            print("centroid_offset_um: no capacitor group in any cell")


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        sys.exit(f"rules: {error}")
