import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

RULES = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}
MIM = (36, 0)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
UNIT, PITCH = 10.0, 12.0


def draw(path, boxes, labels=()):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes and (layer, text, x, y) labels in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("known")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(RULES), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", output)
    assert len(found) == 1, output
    return float(found[0])


def tie(distance):
    """A 2 um N+ area whose far edge lies `distance` um to the right of a 1 um substrate tie"""
    return [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, distance - 1, 0, distance + 1, 1)]


@pytest.mark.parametrize("distance", [19.5, 20.5])
def test_tie_distance_either_side_of_the_bound(tmp_path, distance):
    done = run(draw(tmp_path / "tie.gds", tie(distance)))
    assert done.returncode == 0
    assert figure(done.stdout, "tie_distance_um") == pytest.approx(distance, abs=0.01)
    assert ("over the bound" in done.stdout) == (distance > 20)


def test_tie_distance_takes_the_farther_area_in_either_order(tmp_path):
    near = [(ACTIV, 1 + 5, 0, 2 + 5, 1)]
    far = [(ACTIV, -1 - 12, 0, -12, 1)]
    base = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1)]
    for index, boxes in enumerate((base + near + far, base + far + near)):
        done = run(draw(tmp_path / f"order{index}.gds", boxes))
        assert figure(done.stdout, "tie_distance_um") == pytest.approx(13, abs=0.01)


def test_tie_in_an_n_well_is_no_tie(tmp_path):
    boxes = tie(5) + [(NWELL, -1, -1, 2, 2)]
    done = run(draw(tmp_path / "well.gds", boxes))
    assert done.returncode == 0
    assert figure(done.stdout, "tie_distance_um") == float("inf")


def lines(metal, wide, space, run, narrow=0.2):
    """A line `wide` um across and a narrow neighbour `space` um away over `run` um"""
    return [(METAL[metal], 0, 0, wide, run), (METAL[metal], wide + space, 0, wide + space + narrow, run)]


@pytest.mark.parametrize("metal, wide, space, run, bound, met", [
    ("Metal1", 0.5, 0.21, 5, 0.22, False),
    ("Metal1", 0.5, 0.23, 5, 0.22, True),
    ("Metal2", 0.6, 0.23, 5, 0.24, False),
    ("Metal2", 0.6, 0.25, 5, 0.24, True),
    ("Metal3", 12, 0.55, 20, 0.6, False),
    ("Metal3", 12, 0.65, 20, 0.6, True),
    ("TopMetal2", 6, 4.9, 60, 5, False),
    ("TopMetal2", 6, 5.1, 60, 5, True),
])
def test_space_either_side_of_each_bound(tmp_path, metal, wide, space, run, bound, met):
    done = run_lines(tmp_path, lines(metal, wide, space, run))
    assert figure(done.stdout, "wide_space_margin_um") == pytest.approx(space - bound, abs=0.002)
    assert ("under the bound" in done.stdout) == (not met)


def run_lines(tmp_path, boxes):
    done = run(draw(tmp_path / "lines.gds", boxes))
    assert done.returncode == 0
    return done


@pytest.mark.parametrize("metal, wide, space, short, long", [
    ("Metal2", 0.6, 0.23, 0.9, 1.1),
    ("Metal3", 12, 0.5, 9.5, 10.5),
    ("TopMetal2", 6, 4.5, 49, 51),
])
def test_runs_either_side_of_each_bound(tmp_path, metal, wide, space, short, long):
    # A run at or under the bound leaves the pair outside the class of the rule.
    done = run_lines(tmp_path, lines(metal, wide, space, long))
    assert "under the bound" in done.stdout
    done = run_lines(tmp_path, lines(metal, wide, space, short))
    assert "under the bound" not in done.stdout


def test_two_wide_lines_see_each_other(tmp_path):
    boxes = [(METAL["Metal2"], 0, 0, 1, 50), (METAL["Metal2"], 1.25, 0, 2.25, 50)]
    done = run_lines(tmp_path, boxes)
    assert figure(done.stdout, "wide_space_margin_um") == pytest.approx(0.01, abs=0.002)


def test_narrow_lines_are_not_judged(tmp_path):
    done = run_lines(tmp_path, lines("Metal1", 0.3, 0.19, 5))
    assert "wide_space_margin_um: no wide line" in done.stdout


def test_space_takes_the_smaller_margin_in_either_order(tmp_path):
    tight = lines("Metal2", 0.6, 0.26, 5)
    loose = [(layer, x1, y1 + 20, x2, y2 + 20) for layer, x1, y1, x2, y2 in lines("Metal2", 0.6, 0.30, 5)]
    for index, boxes in enumerate((tight + loose, loose + tight)):
        done = run(draw(tmp_path / f"order{index}.gds", boxes))
        assert figure(done.stdout, "wide_space_margin_um") == pytest.approx(0.02, abs=0.002)


def test_worst_over_two_cells_in_either_order(tmp_path):
    near = draw(tmp_path / "near.gds", tie(4))
    far = draw(tmp_path / "far.gds", tie(9))
    for paths in ((near, far), (far, near)):
        assert figure(run(*paths).stdout, "tie_distance_um") == pytest.approx(9, abs=0.01)


def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 4)
    done = run(path)
    assert done.returncode != 0
    assert "not a readable GDS" in done.stderr


# Capacitor placement -----------------------------------------------------------------------------

def capacitors(rows, nets, pitch=PITCH, moves=None):
    """Boxes and labels of a unit array drawn from rows of letters, the bottom row last.

    `nets` maps a letter to its (top, bottom) nets, and a net whose name begins with "_" has no label.
    `moves` shifts single units by (dx, dy) um from their places."""
    moves = moves or {}
    places = {(column, row): nets[letter] for row, line in enumerate(reversed(rows))
              for column, letter in enumerate(line)}
    order = list(dict.fromkeys(net for pair in places.values() for net in pair))
    width = (len(rows[0]) - 1) * pitch + UNIT
    bus = {net: -3.0 - 3.0 * index for index, net in enumerate(order)}
    # every column has a TopMetal2 stripe for each top net in it, and a Metal4 stripe for each bottom net
    stripes = {(column, side): [net for net in order if any(pair[side] == net for (other, _), pair in places.items()
                                                            if other == column)]
               for column in range(len(rows[0])) for side in (0, 1)}
    boxes, labels = [], []

    # draw buses, with a stack where a net has both a top and a bottom bus
    tops = {top for top, _ in places.values()}
    bottoms = {bottom for _, bottom in places.values()}
    for net in order:
        y = bus[net]
        if net in tops:
            boxes.append((TOPMETAL1, -6.0, y - 1.0, width, y))
        if net in bottoms:
            boxes.append((METAL3, -6.0, y - 1.0, width, y))
        if net in tops and net in bottoms:
            boxes += [(layer, -5.0, y - 1.0, -4.0, y) for layer in (VIA3, METAL4, VIA4, METAL5, TOPVIA1)]
        if not net.startswith("_"):
            labels.append(((126, 25) if net in tops else (30, 25), net, -5.5, y - 0.5))

    # draw units with their plates and drops onto the stripes
    for (column, row), pair in places.items():
        dx, dy = moves.get((column, row), (0.0, 0.0))
        x, y = column * pitch + dx, row * pitch + dy
        boxes += [(MIM, x, y, x + UNIT, y + UNIT), (TOPMETAL1, x + 0.3, y + 0.3, x + UNIT - 0.3, y + UNIT - 0.3),
                  (METAL5, x - 0.3, y - 0.3, x + UNIT + 0.3, y + UNIT + 0.3)]
        middle = row * pitch + UNIT / 2
        for side, via in ((0, TOPVIA2), (1, VIA4)):
            left = column * pitch + 3.0 + 2.0 * stripes[column, side].index(pair[side])
            boxes.append((via, left + 0.1, middle - 0.4, left + 0.9, middle + 0.4))

    # run stripes from their buses up through the array
    top_edge = len(rows) * pitch
    for (column, side), column_nets in stripes.items():
        layer, via = (TOPMETAL2, TOPVIA2) if side == 0 else (METAL4, VIA3)
        for index, net in enumerate(column_nets):
            left = column * pitch + 3.0 + 2.0 * index
            boxes += [(layer, left, bus[net] - 1.0, left + 1.0, top_edge),
                      (via, left + 0.1, bus[net] - 0.9, left + 0.9, bus[net] - 0.1)]
    return boxes, labels


def run_placement(tmp_path, boxes, labels=(), name="array.gds"):
    done = run("--only", "placement", draw(tmp_path / name, boxes, labels))
    assert done.returncode == 0
    return done.stdout


def group(output, name):
    """Centroid offset (um), unit count and edge count of one group"""
    found = re.findall(rf"(?m)^known: {re.escape(name)}, (\d+) units?: centroid (\S+) um from the array centre, "
                       rf"(\d+) on the edge$", output)
    assert len(found) == 1, output
    count, offset, edge = found[0]
    return float(offset), int(count), int(edge)


PAIRS = {"A": ("A", "VSS"), "B": ("B", "OUT"), "C": ("_c", "VSS"), "D": ("VSS", "VSS")}
SYMMETRIC = ["ABBA", "BAAB", "BAAB", "ABBA"]


def test_point_symmetric_array_reads_zero(tmp_path):
    print("checking that a point-symmetric 4 by 4 array of two groups reads no offset")
    output = run_placement(tmp_path, *capacitors(SYMMETRIC, PAIRS))
    assert group(output, "A/VSS") == (0.0, 8, 4)
    assert group(output, "B/OUT") == (0.0, 8, 8)
    assert figure(output, "centroid_offset_um") == 0.0


@pytest.mark.parametrize("rows, moves, expected", [
    (["ABA", "BCB", "ABA"], {}, {"A/VSS": 0.0, "B/OUT": 0.0, "net1/VSS": 0.0}),
    # the centre unit trades places with its right neighbour, one pitch (12 um)
    (["ABA", "BBC", "ABA"], {}, {"A/VSS": 0.0, "B/OUT": 3.0, "net1/VSS": 12.0}),
    # one inner unit of eight slides 1 um to the right and 0.5 um up
    (SYMMETRIC, {(1, 1): (1.0, 0.5)}, {"A/VSS": math.hypot(1.0, 0.5) / 8, "B/OUT": 0.0}),
])
def test_moved_unit_reads_the_offset_by_hand(tmp_path, rows, moves, expected):
    print(f"checking offsets {expected} for rows {rows} with moves {moves}")
    output = run_placement(tmp_path, *capacitors(rows, PAIRS, moves=moves))
    for name, offset in expected.items():
        assert group(output, name)[0] == pytest.approx(offset, abs=0.001)
    assert figure(output, "centroid_offset_um") == pytest.approx(max(expected.values()), abs=0.001)


def test_larger_of_two_groups_in_either_order(tmp_path):
    # In a row of six, two A units sit 24 um left of the centre and four B units 12 um right of it.
    print("checking that groups 24 um and 12 um off read 24 um, drawn in both orders")
    boxes, labels = capacitors(["AABBBB"], PAIRS)
    for index, shapes in enumerate((boxes, boxes[::-1])):
        output = run_placement(tmp_path, shapes, labels, f"order{index}.gds")
        assert group(output, "A/VSS")[0] == pytest.approx(24, abs=0.001)
        assert group(output, "B/OUT")[0] == pytest.approx(12, abs=0.001)
        assert figure(output, "centroid_offset_um") == pytest.approx(24, abs=0.001)


def test_worst_over_two_cells_in_either_order(tmp_path):
    print("checking that the worst offset over a centred and a skewed cell is the skewed one's")
    centred = draw(tmp_path / "centred.gds", *capacitors(SYMMETRIC, PAIRS))
    skewed = draw(tmp_path / "skewed.gds", *capacitors(["AABBBB"], PAIRS))
    for paths in ((centred, skewed), (skewed, centred)):
        assert figure(run("--only", "placement", *paths).stdout, "centroid_offset_um") == pytest.approx(24, abs=0.001)


@pytest.mark.parametrize("pitch, inner_edge", [(12.0, 0), (18.0, 2)])
def test_dummies_and_edges_as_drawn(tmp_path, pitch, inner_edge):
    # Units 2 um apart see their neighbours; 8 um apart they stand alone.
    print(f"checking a ring of 12 VSS dummies around four units at a pitch of {pitch:g} um")
    rows = ["DDDD", "DABD", "DBAD", "DDDD"]
    output = run_placement(tmp_path, *capacitors(rows, PAIRS, pitch=pitch))
    assert "12 dummies (12 on the edge)" in output
    assert group(output, "A/VSS") == (0.0, 2, inner_edge)
    assert group(output, "B/OUT") == (0.0, 2, inner_edge)


def test_open_plates_are_dummies(tmp_path):
    print("checking that a unit with floating plates counts as a dummy and still widens the array")
    boxes, labels = capacitors(["ABA"], PAIRS)
    # a fourth unit at the right whose plates have no drops
    boxes += [(MIM, 36, 0, 46, 10), (METAL5, 35.7, -0.3, 46.3, 10.3), (TOPMETAL1, 36.3, 0.3, 45.7, 9.7)]
    output = run_placement(tmp_path, boxes, labels)
    assert "1 dummy (1 on the edge)" in output

    # Every unit of a single row is on the edge, and the centre lies at x = 23 um.
    assert group(output, "A/VSS") == (pytest.approx(6, abs=0.001), 2, 2)
    assert group(output, "B/OUT") == (pytest.approx(6, abs=0.001), 1, 1)


def test_narrow_strips_set_the_centre_and_the_edge(tmp_path):
    print("checking that a ring of narrow MIM strips counts for the extent and the edge, and one strip alone moves the centre")
    boxes, labels = capacitors(["AB", "BA"], PAIRS)
    ring = [(MIM, -4, -2, -2, 24), (MIM, 24, -2, 26, 24), (MIM, 0, -4, 22, -2), (MIM, 0, 24, 22, 26)]
    output = run_placement(tmp_path, boxes + ring, labels, "ring.gds")
    assert "4 dummies (4 on the edge)" in output
    assert group(output, "A/VSS") == (0.0, 2, 0)
    assert group(output, "B/OUT") == (0.0, 2, 0)

    # A strip on the left only spans x from -4 to 22, so the centre lies 2 um left of both groups.
    output = run_placement(tmp_path, boxes + ring[:1], labels, "left.gds")
    assert group(output, "A/VSS")[0] == pytest.approx(2, abs=0.001)
    assert figure(output, "centroid_offset_um") == pytest.approx(2, abs=0.001)


def test_cell_without_mim(tmp_path):
    print("checking that a cell with no MIM says so and gives no figure")
    output = run_placement(tmp_path, lines("Metal2", 0.6, 0.3, 5))
    assert "known: no MIM" in output
    assert "centroid_offset_um: no capacitor group in any cell" in output


def test_only_placement_is_measured(tmp_path):
    print("checking that --only placement leaves the rule figures out, and that they stay by default")
    path = draw(tmp_path / "both.gds", tie(5) + capacitors(SYMMETRIC, PAIRS)[0])
    output = run("--only", "placement", path).stdout
    assert "tie_distance_um" not in output and "wide_space_margin_um" not in output
    output = run(path).stdout
    assert figure(output, "tie_distance_um") == pytest.approx(5, abs=0.01)
    assert figure(output, "centroid_offset_um") == 0.0


def test_placement_fails_on_a_missing_or_garbled_gds(tmp_path):
    print("checking that --only placement fails on a missing and on a garbled GDS")
    done = run("--only", "placement", tmp_path / "absent.gds")
    assert done.returncode != 0 and "no such file" in done.stderr
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 4)
    done = run("--only", "placement", path)
    assert done.returncode != 0 and "not a readable GDS" in done.stderr



def subcircuit(name, units):
    """A SPICE subcircuit of cap_cmim units from (top, bottom, count), each device on two lines"""
    lines = [f".subckt {name} A B OUT VSS"]
    for top, bottom, count in units:
        lines += [f"X{top}_{bottom}_{index} {top} {bottom} cap_cmim w=10u\n+ l=10u" for index in range(count)]
    return "\n".join(lines + [f".ends {name}", ""])


@pytest.mark.parametrize("units, cell, agrees", [
    ([("A", "VSS", 8), ("B", "OUT", 8)], "known", True),
    # shorted and floating units are dropped, as the layout's dummies are
    ([("A", "VSS", 8), ("B", "OUT", 8), ("VSS", "VSS", 3), ("loose", "VSS", 1)], "known", True),
    ([("A", "VSS", 7), ("B", "OUT", 8)], "known", False),
    ([("A", "VSS", 8), ("B", "OUT", 8)], "other", False),
])
def test_groups_match_the_extracted_netlist(tmp_path, units, cell, agrees):
    print(f"checking the symmetric array against a netlist of {units} in subcircuit {cell}")
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(subcircuit(cell, units))
    done = run("--only", "placement", "--netlist", netlist, draw(tmp_path / "array.gds", *capacitors(SYMMETRIC, PAIRS)))
    assert (done.returncode == 0) == agrees
    if agrees:
        assert "the extracted netlist has the same 2 capacitor groups" in done.stdout
        assert figure(done.stdout, "centroid_offset_um") == 0.0


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing netlist fails")
    done = run("--only", "placement", "--netlist", tmp_path / "absent.spice",
               draw(tmp_path / "array.gds", *capacitors(SYMMETRIC, PAIRS)))
    assert done.returncode != 0
    assert "no such netlist" in done.stderr
