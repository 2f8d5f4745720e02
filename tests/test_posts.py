import math
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT

import measure


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(done):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines() if "=" in line)}


def write_wrdata(path, time, *columns):
    numpy.savetxt(path, numpy.column_stack([part for column in columns for part in (time, column)]))


def grid(stop):
    """A time grid with points on every switch edge, as ngspice puts breakpoints there"""
    edges = numpy.arange(0, stop, measure.PERIOD / 2)
    return numpy.unique(numpy.concatenate([numpy.arange(0, stop, 0.05e-6), edges - 1e-9, edges]))


def clocked(time, tracked, held):
    """tracked while the switch is closed, held while it is open"""
    return numpy.where(numpy.mod(time, measure.PERIOD) < measure.PERIOD / 2, tracked, held)


def held_steps(time, signal):
    """signal held from each switch opening to the next closing"""
    opened = (numpy.floor(time / measure.PERIOD - 0.5) + 0.5) * measure.PERIOD
    return numpy.interp(opened, time, signal)


def test_function_reads_held_samples(tmp_path):
    time = grid(2.02e-3)
    sampled = 1.65 + 0.37 * numpy.sin(2 * math.pi * 1e3 * time) + 0.0037 * numpy.sin(2 * math.pi * 40e3 * time)
    # the output itself carries a larger 40 kHz tone, which the held samples must not show
    output = sampled + 0.05 * numpy.sin(2 * math.pi * 40e3 * time)
    write_wrdata(tmp_path / "function.dat", time, output, clocked(time, output, held_steps(time, sampled)))
    done = run_post("function_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done)["alias_rejection_db"] == pytest.approx(40, abs=0.2)


def test_function_fails_without_data(tmp_path):
    done = run_post("function_post.py", tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_thd_tracks_output_and_reports_held_apart(tmp_path):
    time = grid(2.02e-3)
    fundamental = 0.6 * numpy.sin(2 * math.pi * 1e3 * time)
    output = 1.65 + fundamental + 0.6e-3 * numpy.sin(2 * math.pi * 2e3 * time)
    # held samples: the clean sine with a -50 dBc third harmonic added
    held = clocked(time, output, held_steps(time, 1.65 + fundamental + 0.6 * 10 ** (-2.5) * numpy.sin(2 * math.pi * 3e3 * time)))
    write_wrdata(tmp_path / "thd.dat", time, output, held)
    found = figures(run_post("thd_post.py", tmp_path))
    assert found["thd_dbc"] == pytest.approx(-60, abs=0.1)
    assert found["thd_held_dbc"] == pytest.approx(-50, abs=0.1)


def test_thd_fails_on_short_run(tmp_path):
    time = numpy.arange(0, 1.5e-3, 0.05e-6)
    write_wrdata(tmp_path / "thd.dat", time, time, time)
    done = run_post("thd_post.py", tmp_path)
    assert done.returncode != 0 and "outside the run" in done.stderr
