"""Datasheet plots from a sign-off run"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure
import trimmed
import thd_post

# corner, supply, temperature and colour, in drawing order
CORNERS = (("tt", 3.3, 27, "black"),
           ("ss_cold", 3.0, -20, "tab:blue"),
           ("ff_hot", 3.6, 85, "tab:red"))
NOISE_TEMP = 27

CORNER_HZ = 8000
WINDOW_HZ = (7680, 8320)
NYQUIST_HZ = measure.SAMPLE_RATE / 2
AUDIO_BAND = (20, 20e3)
HARMONICS = range(2, 11)
REJECTION_LIMIT = (1e3, 55)
REJECTION_STRETCH = (100e3, 30)
REJECTION_BAND = (20, 20e3)
CODES = range(16)

SIZE = (6.5, 4)
DPI = 100
LARGEST_BYTES = 300_000
THD_TOLERANCE_DB = 0.5


class PlotError(Exception):
    """An input that is missing or can't be read, or a plot that came out wrong."""


def read_curve(path):
    """Frequency and value columns of a two-column wrdata file."""
    frequency, (values,) = measure.read_wrdata(path, 1)
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and rise from row to row")
    print(f"read {path}: {frequency.size} points, {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return frequency, values


def read_figure(path, name):
    """The one `name = value` line of a log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        value = trimmed.number(path.read_text(errors="replace"), rf"(?m)^{name} = (\S+)\s*$", f"{path}: {name}")
    except trimmed.RunError as error:
        raise PlotError(str(error)) from None
    print(f"read {path}: {name} = {value:g}")
    return value


def read_codes(path):
    """Model and transistor f3db of every trim code, from the model bench's table."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or rows[0] != ["code", "model_hz", "transistor_hz"]:
        raise PlotError(f"{path}: the header is not code,model_hz,transistor_hz")
    body = [row for row in rows[1:] if row]
    try:
        codes = [int(row[0]) for row in body]
        model = numpy.array([float(row[1]) for row in body])
        transistor = numpy.array([float(row[2]) for row in body])
    except (ValueError, IndexError):
        raise PlotError(f"{path}: a row is not a code and two frequencies") from None
    if any(len(row) != 3 for row in body) or codes != list(CODES):
        raise PlotError(f"{path}: expected one row of three values for each code from 0 to 15, in order")
    for values in (model, transistor):
        if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
            raise PlotError(f"{path}: holds a frequency that is not a positive number")
    print(f"read {path}: code 0 at {transistor[0]:.0f} Hz, code 15 at {transistor[-1]:.0f} Hz on the transistors")
    return model, transistor


def crossing(frequency, gain_db, level_db):
    """First frequency where a falling response crosses level_db, interpolated in log frequency."""
    below = numpy.nonzero(gain_db < level_db)[0]
    if below.size == 0 or below[0] == 0:
        return math.nan
    index = below[0]
    share = (gain_db[index - 1] - level_db) / (gain_db[index - 1] - gain_db[index])
    return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))


def new_axes(xlabel, ylabel, title, log_x=True):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    if log_x:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize="medium")
    axes.grid(True, which="major", alpha=0.35)
    axes.grid(True, which="minor", alpha=0.12)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"wrote {path} ({size / 1000:.1f} kB)")
    if size >= LARGEST_BYTES:
        raise PlotError(f"{path}: {size / 1000:.1f} kB, over the {LARGEST_BYTES / 1000:.0f} kB allowed for a document plot")


def response(runs, out):
    figure, axes = new_axes("Frequency (Hz)", "Gain (dB)", "Response after trim")

    # mark the corner window and Nyquist
    axes.axvspan(*WINDOW_HZ, color="0.8", label="7680 Hz to 8320 Hz")
    axes.axvline(CORNER_HZ, color="0.4", linestyle=":", linewidth=1, label="8 kHz")
    axes.axvline(NYQUIST_HZ, color="0.4", linestyle="--", linewidth=1, label="Nyquist, 32 kHz")

    # draw each corner, printing its -3 dB point as a check
    lowest = 0
    for corner, supply, temp, colour in CORNERS:
        frequency, gain = read_curve(runs / "trim" / corner / "response.dat")
        f3db = crossing(frequency, gain, numpy.interp(math.log(100), numpy.log(frequency), gain) - 3)
        print(f"  {corner}: {gain[0]:.2f} dB at {frequency[0]:g} Hz, -3 dB at {f3db:.0f} Hz")
        axes.plot(frequency, gain, color=colour, linewidth=1.2, label=f"{corner} ({supply} V, {temp} C)")
        lowest = min(lowest, gain.min())
    axes.set_xlim(10, 1e6)
    axes.set_ylim(10 * math.floor(lowest / 10) - 10, 10)
    axes.legend(loc="lower left", fontsize="small")
    save(figure, out / "response.png")


def trim_codes(runs, out):
    figure, axes = new_axes("Trim code", "-3 dB frequency (Hz)", "-3 dB frequency against trim code", log_x=False)
    axes.axhspan(*WINDOW_HZ, color="0.85", label="7680 Hz to 8320 Hz")
    for corner, _, _, colour in CORNERS:
        model, transistor = read_codes(runs / "model" / corner / "f3db_codes.csv")
        axes.plot(CODES, transistor, color=colour, marker="o", markersize=4, linewidth=1.2,
                  label=f"{corner}, transistors")
        axes.plot(CODES, model, color=colour, linestyle="--", linewidth=1.2, label=f"{corner}, model")
    axes.set_xlim(-0.5, 15.5)
    axes.set_xticks(list(CODES))
    axes.legend(loc="best", fontsize="small", ncol=2)
    save(figure, out / "trim_codes.png")


def noise_density(runs, out):
    figure, axes = new_axes("Frequency (Hz)", "Input-referred noise (nV/\u221aHz)",
                            f"Input-referred noise density at {NOISE_TEMP} C")
    axes.set_yscale("log")
    axes.axvspan(*AUDIO_BAND, color="0.92", label="20 Hz to 20 kHz")
    axes.axvline(NYQUIST_HZ, color="0.4", linestyle="--", linewidth=1, label="Nyquist, 32 kHz")

    # refer each output spectrum to the input by its own passband gain
    for corner, supply, _, colour in CORNERS:
        folder = runs / "noise" / f"{corner}_temp_{NOISE_TEMP}"
        gain = read_figure(folder / "command.log", "passband_gain")
        if gain <= 0:
            raise PlotError(f"{folder / 'command.log'}: passband gain {gain:g} is not positive")
        frequency, density = read_curve(folder / "spectrum.dat")
        if numpy.any(density < 0):
            raise PlotError(f"{folder / 'spectrum.dat'}: holds a negative noise density")
        referred = density / gain
        try:
            band = measure.band_rms(frequency, referred, *AUDIO_BAND)
        except measure.MeasureError as error:
            raise PlotError(f"{folder / 'spectrum.dat'}: {error}") from None
        print(f"  {corner}: {band * 1e6:.2f} uVrms input-referred from 20 Hz to 20 kHz")
        axes.plot(frequency, referred * 1e9, color=colour, linewidth=1.2,
                  label=f"{corner} ({supply} V), {band * 1e6:.1f} uVrms in band")
    axes.set_xlim(20, 10e6)
    axes.legend(loc="lower left", fontsize="small")
    save(figure, out / "noise_density.png")


def natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def worst_thd(folder):
    cases = sorted((path for path in folder.iterdir() if path.is_dir()), key=natural) if folder.is_dir() else []
    if not cases:
        raise PlotError(f"{folder}: no THD case folders")
    results = {case: read_figure(case / "post.log", "thd_dbc") for case in cases}
    return max(results.items(), key=lambda item: item[1])


def thd_spectrum(runs, out):
    # find the worst case over every corner and code
    case, logged = worst_thd(runs / "thd")
    name = case.name.replace("_code_", ", code ")
    print(f"  worst case {case.name} at {logged:.2f} dBc")

    # take the track-phase samples as the post script does
    path = case / "thd.dat"
    time, (output, _) = measure.read_wrdata(path, 2)
    print(f"read {path}: {time.size} points, {time[0]:g} s to {time[-1]:g} s")
    try:
        tracked = measure.sample(time, output, measure.track_ends(thd_post.START, thd_post.COUNT))
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    spectrum = measure.amplitudes(tracked)
    bin_hz = measure.SAMPLE_RATE / thd_post.COUNT
    frequency = numpy.arange(spectrum.size) * bin_hz
    fundamental = thd_post.CYCLES
    if spectrum[fundamental] <= 0:
        raise PlotError(f"{path}: the samples hold no 1 kHz tone")
    level = 20 * numpy.log10(numpy.maximum(spectrum / spectrum[fundamental], 1e-15))

    # check the plotted THD against the post script's figure
    harmonic_bins = [order * fundamental for order in HARMONICS]
    plotted = 10 * math.log10(sum(10 ** (level[index] / 10) for index in harmonic_bins))
    print(f"  THD from the plotted bins {plotted:.2f} dBc, post.log {logged:.2f} dBc")
    if abs(plotted - logged) > THD_TOLERANCE_DB:
        raise PlotError(f"{case / 'post.log'}: thd_dbc = {logged:.2f}, but the plotted spectrum gives {plotted:.2f} dBc")

    # draw every bin, then the harmonics and the tone over them
    figure, axes = new_axes("Frequency (kHz)", "Level (dBc)", f"Track-phase samples at 64 kS/s, {name}", log_x=False)
    floor = 20 * math.floor(level[1:].min() / 20)
    shown = frequency[1:] / 1e3
    axes.vlines(shown, floor, level[1:], color="0.5", linewidth=1)
    axes.plot(shown, level[1:], linestyle="none", marker="o", markersize=3, color="0.5", label="DFT bins")
    axes.plot(frequency[harmonic_bins] / 1e3, level[harmonic_bins], linestyle="none", marker="o", markersize=5,
              color="tab:red", label=f"harmonics 2 to 10, THD {plotted:.1f} dBc")
    axes.plot(frequency[fundamental] / 1e3, 0, linestyle="none", marker="o", markersize=5, color="black",
              label=f"1 kHz, {spectrum[fundamental]:.3f} V peak")
    for order, index in zip(HARMONICS, harmonic_bins):
        axes.annotate(str(order), (frequency[index] / 1e3, level[index]), textcoords="offset points", xytext=(0, 5),
                      ha="center", fontsize="x-small", color="tab:red")
    axes.set_xlim(0, NYQUIST_HZ / 1e3 + 0.5)
    axes.set_ylim(floor, 10)
    axes.legend(loc="upper right", fontsize="small")
    save(figure, out / "thd_spectrum.png")
    return case.name, logged


def rejection(runs, out):
    figure, axes = new_axes("Frequency (Hz)", "Rejection from VDD to OUT (dB)", "Supply rejection after trim")
    for corner, supply, temp, colour in CORNERS:
        frequency, values = read_curve(runs / "psrr" / corner / "rejection.dat")
        at = {hz: numpy.interp(math.log(hz), numpy.log(frequency), values) for hz in (1e3, 100e3)}
        print(f"  {corner}: {at[1e3]:.1f} dB at 1 kHz, {at[100e3]:.1f} dB at 100 kHz")
        axes.plot(frequency, values, color=colour, linewidth=1.2, label=f"{corner} ({supply} V, {temp} C)")

    # mark the limit and the stretch bound
    for (hz, db), style, label in ((REJECTION_LIMIT, "black", "limit, 55 dB at 1 kHz"),
                                   (REJECTION_STRETCH, "0.5", "stretch bound, 30 dB at 100 kHz")):
        axes.plot(hz, db, linestyle="none", marker="^", markersize=8, color=style, label=label)
    # mark the band goal
    axes.plot(REJECTION_BAND, [REJECTION_LIMIT[1]] * 2, color="black", linestyle="--", linewidth=1.0,
              label="goal, 55 dB from 20 Hz to 20 kHz")
    axes.set_xlim(REJECTION_BAND[0], 1e6)
    axes.set_ylim(0, 10 * math.ceil(axes.get_ylim()[1] / 10))
    axes.legend(loc="lower left", fontsize="small")
    save(figure, out / "rejection.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "aaf" / "spec",
                        help="run folder of signoff/aaf.toml, one folder per bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    if not arguments.runs.is_dir():
        raise PlotError(f"{arguments.runs}: no such run folder")
    arguments.out.mkdir(parents=True, exist_ok=True)

    # draw the plots in turn, stopping at the first bad input

    response(arguments.runs, arguments.out)
    trim_codes(arguments.runs, arguments.out)
    noise_density(arguments.runs, arguments.out)
    case, thd = thd_spectrum(arguments.runs, arguments.out)
    rejection(arguments.runs, arguments.out)
    print(f"done, worst THD {thd:.2f} dBc in {case}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"plots: {error}")
