import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "node_capacitance.py"
CASE = ROOT / "tests" / "cases" / "node_capacitance.spice"


def table(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    columns = lines[0].split()[2:]
    rows = {}
    for line in lines[1:]:
        code, node, *values = line.split()
        values.insert(columns.index(node), "0")
        rows[int(code), node] = dict(zip(columns, map(float, values)))
    return rows


def test_plates_follow_the_code():
    print("checking each plate's wiring on its on and off nets")
    rows = table(CASE, "--codes", "0", "1", "2", "3")

    # both bits off: the C1 plate on VSS, the C2 plate on OUT
    assert rows[0, "N3"]["VSS"] == 9 and rows[0, "N3"]["N1"] == 0
    assert rows[0, "N1"]["N2"] == 4 and rows[0, "N2"]["VSS"] == 0

    # bit 0 on: the C1 plate joins N1
    assert rows[1, "N3"]["N1"] == 1 and rows[1, "N3"]["VSS"] == 8
    assert rows[1, "N1"]["OUT"] == 16

    # bit 1 on: the C2 plate joins N2
    assert rows[2, "N2"]["VSS"] == 18 and rows[2, "N2"]["N1"] == 4
    assert rows[3, "N2"]["N1"] == 20 and rows[3, "N1"]["N2"] == 20

    # pins, gate drive and VDDQ each have a column, whatever the case of the net's name
    assert rows[0, "N3"]["TRIM"] == 64 and rows[0, "N3"]["gates"] == 32
    assert rows[0, "N1"]["gates"] == 256 and rows[0, "N1"]["TRIM"] == 0
    assert rows[0, "N2"]["VDDQ"] == 128 and rows[0, "N2"]["other"] == 0


def test_missing_netlist_fails(tmp_path):
    print("checking that a missing extraction fails")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr


@pytest.mark.parametrize("line", ["Cw9 N1 N2 lots", "Cw9 N1"])
def test_garbled_capacitor_fails(tmp_path, line):
    print(f"checking that {line!r} fails")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace(".ends", f"{line}\n.ends"))
    done = subprocess.run([sys.executable, str(SCRIPT), str(garbled)], capture_output=True, text=True)
    assert done.returncode != 0 and "can't read" in done.stderr


@pytest.mark.parametrize("old, new", [("X1 c1_0 trimb0 VSS", "X1 c1_9 trimb0 VSS"),
                                      ("X0 N1 trimq0 c1_0", "X0 N1 TRIM0 c1_0")])
def test_plate_without_its_tie_fails(tmp_path, old, new):
    print(f"checking that a plate with a switch for one state only fails ({new})")
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace(old, new))
    done = subprocess.run([sys.executable, str(SCRIPT), str(broken)], capture_output=True, text=True)
    assert done.returncode != 0 and "both states" in done.stderr
