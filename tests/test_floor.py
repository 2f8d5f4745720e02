import os
import re
import subprocess
import sys

from conftest import ROOT

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")


def thd_deck_around_ideal_filter():
    """The thd bench with its time step and tolerances, but an ideal gain of beta in place of the filter and without its holds on the filter's nodes"""
    text = (ROOT / "benches" / "thd.sp").read_text()
    text = re.sub(r"(?m)^\.include .*aaf\.sp\n", "", text)
    text, replaced = re.subn(r"(?m)^Xfilter .*$", "Vmiddle middle 0 {vdd/2}\nEideal OUT middle source base 1.4831", text)
    assert replaced == 1
    text, dropped = re.subn(r"(?m)^\.(ic|nodeset) .*Xfilter\..*\n", "", text)
    assert dropped == 2
    header = [f".lib {KIT}/models/cornerMOShv.lib mos_tt", f".lib {KIT}/models/cornerCAP.lib cap_typ",
              ".temp 27", ".param vdd=3.3", ".option method=gear reltol=1e-4", f".include {ROOT / 'benches' / 'fixture.sp'}"]
    title, body = text.split("\n", 1)
    return "\n".join([title, *header, body])


def test_thd_floor_of_bench_and_switch(tmp_path):
    assert os.path.isdir(KIT), "the kit's ngspice models are not under PDK_ROOT"
    (tmp_path / "floor.sp").write_text(thd_deck_around_ideal_filter())
    osdi = sorted(os.listdir(os.path.join(KIT, "osdi")))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {KIT}/osdi/{name}\n" for name in osdi))
    print("running the thd bench on an ideal filter")
    done = subprocess.run(["ngspice", "-b", "floor.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:]
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "thd_post.py")], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.stdout))
    print(f"floor of the step and tolerance: {figures['thd_dbc']} dBc; held samples through the bench switch: {figures['thd_held_dbc']} dBc")
    assert float(figures["thd_dbc"]) <= -100
    assert float(figures["thd_held_dbc"]) < -60
