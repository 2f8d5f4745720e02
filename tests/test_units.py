import subprocess
import sys

from conftest import ROOT


def test_unit_netlists_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "circuits" / "write_units.py"), str(tmp_path)], check=True)
    for name in ("aaf_ladder", "aaf_trim", "aaf_divider"):
        print(f"comparing {name}")
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "circuits" / f"{name}.sp").read_text()


def test_trim_units_follow_the_code():
    text = (ROOT / "circuits" / "aaf_trim.sp").read_text()
    for bit in range(4):
        for ladder, scale in (("C1", 4), ("C2", 2), ("C3", 1)):
            count = text.count(f"X{ladder}_{bit}_")
            print(f"{ladder} bit {bit}: {count} units")
            assert count == scale * 2 ** bit
    ladder = (ROOT / "circuits" / "aaf_ladder.sp").read_text()
    assert [ladder.count(f"X{name}_") for name in ("C1", "C2", "C3")] == [96, 48, 24]
