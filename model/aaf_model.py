"""Filter model runs under Verilator, and readings of their records"""

import math
import os
import subprocess
from pathlib import Path

import numpy

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "aaf_model_tb.sv", MODEL / "aaf_model.sv", MODEL / "aaf_noise.sv")
TOP = "aaf_model_tb"
VERILATOR = os.environ.get("VERILATOR", "verilator")

SAMPLE_RATE = 64e3
PARAMETERS = (
    "temp_k", "r1", "r2", "r3", "rf", "rg",
    "c1", "c2", "c3", "cn2", "c12", "c13", "c23", "c1o", "c3o", "ci1", "ci2", "ci3",
    "a0", "gbw_hz", "amp_white", "amp_flicker", "amp_output", "buf_white", "buf_flicker",
    "supply_gain", "supply_zero_hz", "supply_pole_hz",
)
PLUSARGS = ("steps", "seed", "noise", "impulse", "vin_amp", "vin_hz", "vdd_amp", "vdd_hz", "settle", "length",
            "every_step")
DEFAULT_STEPS = 64
# Records with noise need the finer step, because the amplifier's output noise, which folds into
# the samples, reaches several MHz and a step only carries noise up to its own Nyquist frequency.
NOISE_STEPS = 256


class ModelError(ValueError):
    """A model build, run or reading that can't be made from its input."""


def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def build(folder, sources=SOURCES, top=TOP):
    """Verilate the model and its testbench into folder; return the binary's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # Verilator compiles initial blocks as slow code, which gets no optimisation by default.
    # The whole run sits in the testbench's initial block, so -O2 is passed on.
    command = [VERILATOR, "--binary", "-j", "2", "-Wall", "-Wno-UNUSEDSIGNAL", "-CFLAGS", "-O2",
               "--top-module", top, "--Mdir", str(folder / "obj"), "-o", top] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelError(f"cannot start {VERILATOR}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "build.log").write_text(" ".join(command) + "\n" + log)
    binary = folder / "obj" / top
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"Verilator build of {top} failed (exit {result.returncode}):\n{tail(log)}")
    return binary


def write_params(path, params):
    """Write the model's parameter file, one name and value a line."""
    missing = [name for name in PARAMETERS if name not in params]
    extra = sorted(name for name in params if name not in PARAMETERS)
    if missing:
        raise ModelError(f"{path}: missing parameters: {', '.join(missing)}")
    if extra:
        raise ModelError(f"{path}: unknown parameters: {', '.join(extra)}")
    lines = []
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"{path}: parameter {name} is not a number ({params[name]!r})") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: parameter {name} is not finite ({value})")
        lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def plusarg(value):
    if isinstance(value, (bool, numpy.bool_)):
        return "1" if value else "0"
    if isinstance(value, (float, numpy.floating)):
        return repr(float(value))
    return str(value)


def expected_points(plusargs):
    steps = int(plusargs.get("steps", DEFAULT_STEPS))
    samples = round(float(plusargs["length"]) * SAMPLE_RATE)
    return samples * steps if int(plusargs.get("every_step", 0)) else samples


def read_record(path, count):
    """The numbers of a testbench record, one a line, checked for their count."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file; the run wrote no record")
    if path.stat().st_size == 0:
        raise ModelError(f"{path}: the record is empty")
    try:
        record = numpy.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise ModelError(f"{path}: not a record of one number a line ({error})") from None
    if record.ndim != 1:
        raise ModelError(f"{path}: expected one number a line, found {record.shape[1]} columns")
    if not numpy.all(numpy.isfinite(record)):
        raise ModelError(f"{path}: holds values that are not finite")
    if len(record) != count:
        raise ModelError(f"{path}: expected {count} points, found {len(record)}")
    return record


def run(binary, params_path, out_path, **plusargs):
    """Run the testbench binary and return its record as an array."""
    unknown = sorted(name for name in plusargs if name not in PLUSARGS)
    if unknown:
        raise ModelError(f"unknown plusargs: {', '.join(unknown)}")
    if "length" not in plusargs:
        raise ModelError("the run needs a length (seconds recorded)")
    out_path = Path(out_path)
    # drop an old record so that a run which writes nothing is caught
    out_path.unlink(missing_ok=True)
    command = [str(binary), f"+params={params_path}", f"+out={out_path}"]
    command += [f"+{name}={plusarg(value)}" for name, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start {binary}: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"model run failed (exit {result.returncode}):\n{tail(result.stdout + result.stderr)}")
    return read_record(out_path, expected_points(plusargs))


def transfer(response, step_s, frequency):
    """H(f) = step * sum y[n] exp(-j 2 pi f n step) of an impulse response, at one or more frequencies."""
    response = numpy.asarray(response, dtype=float)
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    time = numpy.arange(len(response)) * step_s
    values = numpy.empty(len(frequency), dtype=complex)
    # blocks of frequencies keep the phase table small on long records
    for start in range(0, len(frequency), 16):
        block = frequency[start:start + 16]
        values[start:start + 16] = step_s * (numpy.exp(-2j * math.pi * numpy.outer(block, time)) @ response)
    return values


def f3db_hz(response, step_s, reference_hz=100.0):
    """-3 dB frequency of an impulse response recorded at every step, the unit pulse at sample 0.

    The edge lies exactly 3 dB under |H| at reference_hz, as in the ngspice benches'
    meas ... when vdb(OUT)=g0-3, which puts it 0.08 % under the corner of a third-order
    Butterworth filter.
    """
    response = numpy.asarray(response, dtype=float)
    if response.ndim != 1 or len(response) < 20:
        raise ModelError(f"an impulse response needs at least 20 points, got {response.shape}")
    if not numpy.all(numpy.isfinite(response)):
        raise ModelError("the impulse response holds values that are not finite")
    peak = numpy.max(numpy.abs(response))
    if peak == 0:
        raise ModelError("the impulse response is zero")
    last = numpy.max(numpy.abs(response[-max(1, len(response) // 20):]))
    if last > 1e-6 * peak:
        raise ModelError(f"the impulse response has not decayed: its last 5 % reach {last / peak:.3g} of the peak "
                         f"(limit 1e-6); record longer")

    edge = abs(transfer(response, step_s, reference_hz)[0]) * 10 ** (-3 / 20)
    top = min(1e6, 0.5 / step_s)
    if top <= reference_hz:
        raise ModelError(f"the step ({step_s:g} s) leaves no band above {reference_hz:g} Hz")

    # bracket on a log grid of 100 points a decade
    grid = numpy.logspace(math.log10(reference_hz), math.log10(top), max(2, int(100 * math.log10(top / reference_hz))))
    magnitude = numpy.abs(transfer(response, step_s, grid))
    below = numpy.nonzero(magnitude < edge)[0]
    if len(below) == 0:
        raise ModelError(f"no -3 dB crossing from {reference_hz:g} Hz to {top:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]

    # bisect to 1e-6 relative
    while high - low > 1e-6 * low:
        middle = 0.5 * (low + high)
        if abs(transfer(response, step_s, middle)[0]) < edge:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def tone(samples, rate, hz):
    """Complex peak amplitude A exp(j phi) of A cos(2 pi hz n / rate + phi) in a record of whole periods.

    A tone above the rate reads at its alias, hz modulo the rate (100 kHz at 64 kS/s reads
    at 36 kHz). When the alias lies above half the rate, the tone folds: a one-sided spectrum
    shows it at the rate minus the alias (28 kHz here) with its phase turned the other way.
    This function reads the alias bin itself, so the phase returned is that of the tone.
    """
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 2:
        raise ModelError(f"a tone needs a record of at least 2 samples, got {samples.shape}")
    if hz <= 0:
        raise ModelError(f"a tone needs a positive frequency, got {hz} Hz")
    cycles = hz * count / rate
    whole = round(cycles)
    if whole == 0 or abs(cycles - whole) > 1e-9 * cycles:
        raise ModelError(f"{count} samples at {rate:g} S/s hold {cycles:.9g} periods of {hz:g} Hz, not a whole number")
    alias = whole % count
    if alias == 0 or 2 * alias == count:
        raise ModelError(f"{hz:g} Hz aliases onto {'DC' if alias == 0 else 'half the rate'} at {rate:g} S/s, "
                         f"where its phase can't be read")
    phase = numpy.exp(-2j * math.pi * alias * numpy.arange(count) / count)
    return complex(2.0 / count * numpy.dot(samples, phase))


def band_rms(samples, rate, low, high):
    """Rms of a sampled record from low to high, summed over the bins of a Hann periodogram.

    The mean is removed first. The Hann window is used because the records hold 1/f noise and
    filtered spectra that fall by decades, and a plain window's sidelobes would leak that
    power into the quieter bins. The periodogram is scaled by the window's power, so the
    density of white noise is kept.
    """
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 16:
        raise ModelError(f"a noise band needs a record of at least 16 samples, got {samples.shape}")
    if not 0 < low < high <= rate / 2:
        raise ModelError(f"the band {low:g} Hz to {high:g} Hz must lie between 0 and {rate / 2:g} Hz")
    resolution = rate / count
    # keep the band four bins clear of DC, outside the window's main lobe there
    if low < 4 * resolution:
        raise ModelError(f"{count} samples at {rate:g} S/s resolve {resolution:.4g} Hz bins, too coarse for a band "
                         f"from {low:g} Hz (it needs a record of at least {math.ceil(4 * rate / low)} samples)")
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(count) / count)
    spectrum = numpy.fft.rfft((samples - samples.mean()) * window)
    density = 2 * numpy.abs(spectrum) ** 2 / (rate * numpy.sum(window ** 2))
    if count % 2 == 0:
        density[-1] /= 2
    frequency = numpy.arange(len(spectrum)) * resolution
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(numpy.sum(density[band]) * resolution)
