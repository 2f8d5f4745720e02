import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

RULES = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, boxes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("known")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run(*paths):
    done = subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True)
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
