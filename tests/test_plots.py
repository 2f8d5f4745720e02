"""Datasheet plots on a synthetic run folder"""

import math
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT

CORNERS = {"tt": 1.0, "ss_cold": 0.8, "ff_hot": 1.2}
BETA = 1.483
PLOTS = ("response.png", "trim_codes.png", "noise_density.png", "thd_spectrum.png", "rejection.png")


def butterworth_db(frequency, corner_hz):
    return 20 * math.log10(BETA) - 10 * numpy.log10(1 + (frequency / corner_hz) ** 6)


def write_curve(path, frequency, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(path, numpy.column_stack([frequency, values]))


def write_thd_case(folder, third_dbc, logged_dbc):
    folder.mkdir(parents=True)
    time = numpy.arange(0, 2.01e-3, 0.5e-6)
    output = 1.65 + 0.6 * numpy.sin(2 * math.pi * 1e3 * time) \
        + 0.6 * 10 ** (third_dbc / 20) * numpy.sin(2 * math.pi * 3e3 * time)
    numpy.savetxt(folder / "thd.dat", numpy.column_stack([time, output, time, output]))
    (folder / "post.log").write_text(f"output 0.6000 V peak at 1 kHz\nthd_dbc = {logged_dbc:.2f}\n"
                                     f"thd_held_dbc = {logged_dbc:.2f}\n")


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "spec"
    for corner, scale in CORNERS.items():
        # trim response and supply rejection
        frequency = numpy.logspace(1, 6, 251)
        write_curve(folder / "trim" / corner / "response.dat", frequency, butterworth_db(frequency, 7900))
        frequency = numpy.logspace(2, 6, 81)
        write_curve(folder / "psrr" / corner / "rejection.dat", frequency, 90 - 10 * numpy.log10(frequency / 100))

        # code table, f3db falling with the code
        codes = numpy.arange(16)
        transistor = 9400 * scale / (1 + 0.0376 * codes)
        lines = ["code,model_hz,transistor_hz"] + [f"{code},{hz * 1.002:.2f},{hz:.2f}" for code, hz in zip(codes, transistor)]
        (folder / "model" / corner).mkdir(parents=True)
        (folder / "model" / corner / "f3db_codes.csv").write_text("\n".join(lines) + "\n")

        # noise at 27 C, with its log
        frequency = numpy.logspace(math.log10(20), 7, 200)
        density = 100e-9 * 10 ** (butterworth_db(frequency, 8000) / 20) + 1e-9
        write_curve(folder / "noise" / f"{corner}_temp_27" / "spectrum.dat", frequency, density)
        (folder / "noise" / f"{corner}_temp_27" / "command.log").write_text(f"code = 5\npassband_gain = {BETA}\n")

    # the worst case has a -55.56 dBc third harmonic
    write_thd_case(folder / "thd" / "tt_code_7", -90, -90)
    write_thd_case(folder / "thd" / "ss_cold_code_15", 20 * math.log10(1e-3 / 0.6), -55.56)
    return folder


def plot(runs, out):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--runs", str(runs), "--out", str(out)],
                          capture_output=True, text=True)
    print(done.stdout)
    print(done.stderr)
    return done


def test_writes_every_plot(runs, tmp_path):
    done = plot(runs, tmp_path / "doc")
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 5_000 < size < 300_000, name
        assert f"wrote {tmp_path / 'doc' / name}" in done.stdout
    assert "worst THD -55.56 dBc in ss_cold_code_15" in done.stdout


def test_stops_on_missing_file(runs, tmp_path):
    missing = runs / "psrr" / "ff_hot" / "rejection.dat"
    missing.unlink()
    done = plot(runs, tmp_path / "doc")
    assert done.returncode != 0
    assert str(missing) in done.stderr and "no such file" in done.stderr


def test_stops_on_garbled_gain(runs, tmp_path):
    log = runs / "noise" / "ss_cold_temp_27" / "command.log"
    log.write_text("passband_gain = nan1\n")
    done = plot(runs, tmp_path / "doc")
    assert done.returncode != 0 and str(log) in done.stderr


def test_stops_on_short_code_table(runs, tmp_path):
    table = runs / "model" / "tt" / "f3db_codes.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    done = plot(runs, tmp_path / "doc")
    assert done.returncode != 0 and str(table) in done.stderr


def test_stops_when_thd_disagrees_with_log(runs, tmp_path):
    log = runs / "thd" / "ss_cold_code_15" / "post.log"
    log.write_text(log.read_text().replace("thd_dbc = -55.56", "thd_dbc = -54.00"))
    done = plot(runs, tmp_path / "doc")
    assert done.returncode != 0
    assert str(log) in done.stderr and "plotted spectrum" in done.stderr
