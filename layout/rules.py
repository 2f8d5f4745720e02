#!/usr/bin/env python3
"""Latch-up and wide-metal rule measurements"""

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


def measure(path):
    layout, cell = load(path)
    name = cell.name
    report = {"cell": name}

    found = tie_distance(layout, cell)
    report["tie"] = None if found is None else found[0]
    if found is None:
        print(f"{name}: no N+ area outside an n-well")
    else:
        distance, (x, y) = found
        verdict = "met" if distance <= TIE_REACH else "over the bound"
        print(f"{name}: N+ area outside an n-well lies at most {distance:.3f} um from a substrate tie, "
              f"near ({x:.1f}, {y:.1f}) (LU.b bound {TIE_REACH:g} um, {verdict})")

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
    report["space"] = worst
    if worst is None:
        print(f"{name}: no wide line has a neighbour within {SEARCH:g} times its bound")
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    reports = []
    for path in arguments.gds:
        print(f"measuring {path}")
        reports.append(measure(path))

    # worst over every cell
    ties = [report["tie"] for report in reports if report["tie"] is not None]
    spaces = [report["space"] for report in reports if report["space"] is not None]
    if ties:
        print(f"tie_distance_um = {max(ties):.3f}")
    else:
        print("tie_distance_um: no N+ area outside an n-well in any cell")
    if spaces:
        margin, metal, width, run, space, bound = min(spaces)
        print(f"wide_space_margin_um = {margin:.3f}")
        print(f"  at {metal}, {space:.3f} um beside a line wider than {width:g} um (bound {bound:g} um)")
    else:
        print("wide_space_margin_um: no wide line has a near neighbour in any cell")


if __name__ == "__main__":
    try:
        main()
    except RuleError as error:
        sys.exit(f"rules: {error}")
