"""Filter measurements on ngspice output"""

import math
import os
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    """A measurement that can't be made from its input."""


# ADC timing of the benches: 64 kS/s, tracking in the first half of each period
SAMPLE_RATE = 64e3
PERIOD = 1 / SAMPLE_RATE
# Samples are read this long before the switch opens or closes, clear of its edges
GUARD = 20e-9


def read_wrdata(path, columns):
    """Time and the signal columns of an ngspice wrdata file, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the simulation wrote no data")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a wrdata table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} signal columns with their times, found {table.shape[1]} columns "
                           f"in {table.shape[0]} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not numbers")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def track_ends(start, count):
    """Instants just before the switch opens, one per ADC period from start."""
    return start + numpy.arange(count) * PERIOD + PERIOD / 2 - GUARD


def hold_ends(start, count):
    """Instants just before the switch closes again, on the held samples."""
    return start + (numpy.arange(count) + 1) * PERIOD - GUARD


def sample(time, values, instants):
    """Values at the instants, interpolated linearly between time points."""
    instants = numpy.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"samples from {instants.min():.6g} s to {instants.max():.6g} s lie outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return numpy.interp(instants, time, values)


def amplitudes(samples):
    """Peak amplitude of each DFT bin of a record of whole periods."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 8:
        raise MeasureError(f"{samples.size} samples are too few for a spectrum")
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) * 2 / samples.size
    return spectrum


def thd_dbc(samples, cycles, harmonics=range(2, 11)):
    """THD of harmonics 2 to 10 against the fundamental, for a record of exactly `cycles` periods."""
    spectrum = amplitudes(samples)
    highest = max(harmonics) * cycles
    if highest >= samples.size / 2:
        raise MeasureError(f"harmonic {max(harmonics)} lies at bin {highest}, beyond the {samples.size // 2} "
                           f"bins of {samples.size} samples")
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    power = sum(spectrum[order * cycles] ** 2 for order in harmonics)
    return 10 * math.log10(max(power, 1e-300) / fundamental ** 2)


def tone_ratio_db(samples, wanted_bin, unwanted_bin):
    """Level of one DFT bin over another, in dB."""
    spectrum = amplitudes(samples)
    for index in (wanted_bin, unwanted_bin):
        if not 0 < index < spectrum.size:
            raise MeasureError(f"bin {index} lies outside the {spectrum.size} bins of the record")
    if spectrum[unwanted_bin] <= 0:
        raise MeasureError(f"bin {unwanted_bin} is empty")
    return 20 * math.log10(spectrum[wanted_bin] / spectrum[unwanted_bin])


def alias_bin(frequency, rate, count):
    """The DFT bin that a tone lands in after sampling `count` points at `rate`."""
    folded = abs(frequency - rate * round(frequency / rate))
    index = folded * count / rate
    if abs(index - round(index)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz does not fall on a bin of {count} samples at {rate:g} S/s")
    return round(index)


def band_rms(frequency, density, low, high):
    """rms over low to high of a noise density in V/rtHz, by the trapezoid rule on its square."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz lies outside the analysis ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise MeasureError("noise density holds negative values or values that are not numbers")
    grid = numpy.unique(numpy.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    power = numpy.interp(grid, frequency, density ** 2)
    return math.sqrt(numpy.trapezoid(power, grid))


def folded_rms(frequency, density, rate, low, high):
    """rms in low to high after sampling at `rate`, every frequency folded onto its alias."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    band_rms(frequency, density, frequency[0], frequency[-1])
    # Split each interval finely enough that its alias moves by a small part of the band
    step = min((high - low) / 200, rate / 400)
    grid = numpy.unique(numpy.concatenate([frequency, numpy.arange(frequency[0], frequency[-1], step)]))
    power = numpy.interp(grid, frequency, density ** 2)
    middle = (grid[:-1] + grid[1:]) / 2
    width = numpy.diff(grid)
    aliases = numpy.abs(middle - rate * numpy.round(middle / rate))
    inside = (aliases >= low) & (aliases <= high)
    share = (power[:-1] + power[1:]) / 2 * width
    return math.sqrt(share[inside].sum())


def folding_weights(frequency, rate, low, high, top=None):
    """Weights on the analysis points whose sum against the squared density is the folded power.

    The sum equals folded_rms squared for the same points, with the spectrum cut at `top` when it
    is given. One set of weights then folds every device's spectrum of a noise run at once."""
    frequency = numpy.asarray(frequency, float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise")
    top = frequency[-1] if top is None else float(top)
    if not frequency[0] < top <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{top:g} Hz lies outside the analysis ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    top = min(top, frequency[-1])

    # Build the same grid as folded_rms, cut at the top
    step = min((high - low) / 200, rate / 400)
    grid = numpy.unique(numpy.concatenate([frequency[frequency < top], numpy.arange(frequency[0], top, step), [top]]))
    middle = (grid[:-1] + grid[1:]) / 2
    aliases = numpy.abs(middle - rate * numpy.round(middle / rate))
    half = numpy.where((aliases >= low) & (aliases <= high), numpy.diff(grid) / 2, 0)
    on_grid = numpy.zeros(grid.size)
    on_grid[:-1] += half
    on_grid[1:] += half

    # Hand each grid point's weight to the two analysis points that it is interpolated from
    right = numpy.clip(numpy.searchsorted(frequency, grid, side="right"), 1, frequency.size - 1)
    left = right - 1
    fraction = numpy.clip((grid - frequency[left]) / (frequency[right] - frequency[left]), 0, 1)
    weights = numpy.zeros(frequency.size)
    numpy.add.at(weights, left, on_grid * (1 - fraction))
    numpy.add.at(weights, right, on_grid * fraction)
    return weights


def run_post(name, main):
    """Run a post script on the bench's run folder; a measurement that can't be made fails it with its reason."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")


def butterworth_db(frequency, corner, order=3):
    """Magnitude of an ideal Butterworth low-pass, 0 dB at DC."""
    return -10 * numpy.log10(1 + (numpy.asarray(frequency, float) / corner) ** (2 * order))


def shape_deviation_db(frequency, response_db, low=10.0, high=40e3, order=3):
    """Largest deviation from an ideal Butterworth of the response's own -3 dB corner, and that corner.

    The response is normalised to its level at `low`, and the corner is where it first falls to half
    power (-3.01 dB, exactly the Butterworth corner) below that level, interpolated on a log frequency scale."""
    frequency, response_db = numpy.asarray(frequency, float), numpy.asarray(response_db, float)
    if frequency.size < 2 or frequency.shape != response_db.shape:
        raise MeasureError("the response needs matching frequency and level columns")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("response frequencies must be positive and rise")
    if not numpy.all(numpy.isfinite(response_db)):
        raise MeasureError("the response holds values that are not numbers")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz lies outside the response ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    logs = numpy.log10(frequency)
    level = response_db - numpy.interp(math.log10(low), logs, response_db)

    # Find the first fall through half power
    half = 10 * math.log10(0.5)
    below = numpy.nonzero(level <= half)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency level")
    index = below[0]
    fraction = (half - level[index - 1]) / (level[index] - level[index - 1])
    crossing = logs[index - 1] + fraction * (logs[index] - logs[index - 1])

    # Refine it on a parabola through three points, because a straight line between points 50 a
    # decade apart places the corner about 0.1 % off, which reads as 0.03 dB of shape
    if index + 1 < logs.size:
        parabola = numpy.polyfit(logs[index - 1:index + 2], level[index - 1:index + 2] - half, 2)
        roots = [root.real for root in numpy.roots(parabola) if abs(root.imag) < 1e-12
                 and logs[index - 1] <= root.real <= logs[index]]
        if len(roots) == 1:
            crossing = roots[0]
    corner = 10 ** crossing

    inside = (frequency >= low) & (frequency <= high)
    deviation = numpy.abs(level[inside] - butterworth_db(frequency[inside], corner, order))
    return float(deviation.max()), corner
