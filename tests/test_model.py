"""Real-number model: known-answer tests"""

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import aaf_model  # noqa: E402

RATE = aaf_model.SAMPLE_RATE
BOLTZMANN = 1.380649e-23
# (f/fc)^(2n) at the ngspice edge, exactly 3 dB down
EDGE = 10 ** 0.3 - 1

IDEAL = {
    "temp_k": 300.0, "r1": 87.75e3, "r2": 156.1e3, "r3": 156.1e3, "rf": 9.66e3, "rg": 20.0e3,
    "c1": 308.8e-12, "c2": 154.4e-12, "c3": 77.2e-12, "cn2": 0.0,
    "c12": 0.0, "c13": 0.0, "c23": 0.0, "c1o": 0.0, "c3o": 0.0, "ci1": 0.0, "ci2": 0.0, "ci3": 0.0,
    "a0": 1e7, "gbw_hz": 1e12, "amp_white": 0.0, "amp_flicker": 0.0, "amp_output": 0.0, "buf_white": 0.0, "buf_flicker": 0.0,
    "supply_gain": 0.0, "supply_zero_hz": 1e12, "supply_pole_hz": 1e12,
}
BETA = 1 + IDEAL["rf"] / IDEAL["rg"]


def step_s(steps=aaf_model.DEFAULT_STEPS):
    return 1 / (RATE * steps)


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    start = time.perf_counter()
    path = aaf_model.build(tmp_path_factory.mktemp("model_build"))
    print(f"\nbuilt the model testbench in {time.perf_counter() - start:.1f} s")
    return path


@pytest.fixture(scope="session")
def noise_top(tmp_path_factory):
    start = time.perf_counter()
    sources = (ROOT / "tests" / "cases" / "model_noise_top.sv", ROOT / "model" / "aaf_noise.sv")
    path = aaf_model.build(tmp_path_factory.mktemp("noise_build"), sources, "model_noise_top")
    print(f"\nbuilt the noise test top in {time.perf_counter() - start:.1f} s")
    return path


def run_model(binary, folder, params, **plusargs):
    params_path = folder / "params.txt"
    aaf_model.write_params(params_path, params)
    start = time.perf_counter()
    record = aaf_model.run(binary, params_path, folder / "out.txt", **plusargs)
    print(f"  run of {len(record)} points took {time.perf_counter() - start:.2f} s")
    return record


def impulse_response(binary, folder, params, steps=aaf_model.DEFAULT_STEPS, length=5e-3):
    return run_model(binary, folder, params, impulse=1, every_step=1, steps=steps, length=length)


# Corner measurement on known responses
def first_order(corner_hz, step, length=2e-3):
    omega = 2 * math.pi * corner_hz
    response = omega * numpy.exp(-omega * numpy.arange(round(length / step)) * step)
    # the unit pulse straddles sample 0, so a continuous response takes half weight there
    response[0] /= 2
    return response


def butterworth_third_order(corner_hz, step, length=2e-3):
    omega = 2 * math.pi * corner_hz
    poles = omega * numpy.exp(1j * math.pi * numpy.array([2 / 3, 1, 4 / 3]))
    residues = [omega ** 3 / numpy.prod([pole - other for other in poles if other != pole]) for pole in poles]
    time_s = numpy.arange(round(length / step)) * step
    return numpy.real(sum(residue * numpy.exp(pole * time_s) for residue, pole in zip(residues, poles)))


def test_f3db_first_order():
    step = step_s()
    expected = 8000 * math.sqrt(EDGE)
    measured = aaf_model.f3db_hz(first_order(8000, step), step)
    print(f"first order, 8 kHz corner: f3db {measured:.2f} Hz, expected {expected:.2f} Hz")
    assert measured == pytest.approx(expected, rel=0.002)
    half = aaf_model.f3db_hz(first_order(4000, step, 4e-3), step)
    print(f"first order, 4 kHz corner: f3db {half:.2f} Hz")
    assert half == pytest.approx(4000 * math.sqrt(EDGE), rel=0.002)
    assert half != pytest.approx(expected, rel=0.002)


def test_f3db_third_order_butterworth():
    step = step_s()
    expected = 8000 * EDGE ** (1 / 6)
    measured = aaf_model.f3db_hz(butterworth_third_order(8000, step), step)
    print(f"Butterworth, 8 kHz corner: f3db {measured:.2f} Hz, expected {expected:.2f} Hz")
    assert measured == pytest.approx(expected, rel=0.002)
    half = aaf_model.f3db_hz(butterworth_third_order(4000, step, 4e-3), step)
    print(f"Butterworth, 4 kHz corner: f3db {half:.2f} Hz")
    assert half != pytest.approx(expected, rel=0.002)


# Noise streams
def read_pairs(noise_top, folder, **plusargs):
    out = folder / "pairs.txt"
    command = [str(noise_top), f"+out={out}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_text(), numpy.loadtxt(out)


def test_noise_stream_density(noise_top, tmp_path):
    density, steps, count = 1e-16, 64, 200000
    _, pairs = read_pairs(noise_top, tmp_path, seed=3, count=count, steps=steps, density=density)
    step = step_s(steps)
    for stream in range(2):
        values = pairs[:, stream]
        sampled = values.var() * 2 * step
        deviation = values.std()
        lag = numpy.corrcoef(values[:-1], values[1:])[0, 1]
        kurtosis = numpy.mean((values - values.mean()) ** 4) / values.var() ** 2
        print(f"stream {stream}: density {sampled:.4e} V2/Hz against {density:.4e}, "
              f"mean {values.mean() / deviation:.2e} deviations, lag-1 correlation {lag:.2e}, kurtosis {kurtosis:.3f}")
        assert sampled == pytest.approx(density, rel=0.05)
        assert abs(values.mean()) < 0.01 * deviation
        assert abs(lag) < 0.01
        assert kurtosis == pytest.approx(3.0, abs=0.05)
    cross = numpy.corrcoef(pairs[:, 0], pairs[:, 1])[0, 1]
    print(f"correlation between the streams {cross:.2e}")
    assert abs(cross) < 0.01


def test_noise_seeds(noise_top, tmp_path):
    first_text, first = read_pairs(noise_top, tmp_path, seed=5, count=20000)
    again_text, _ = read_pairs(noise_top, tmp_path, seed=5, count=20000)
    _, other = read_pairs(noise_top, tmp_path, seed=6, count=20000)
    correlation = numpy.corrcoef(first[:, 0], other[:, 0])[0, 1]
    print(f"seed 5 repeats exactly: {first_text == again_text}; seeds 5 and 6 correlate by {correlation:.2e}")
    assert first_text == again_text
    assert not numpy.array_equal(first, other)
    assert abs(correlation) < 0.03


def test_model_seeds(binary, tmp_path):
    params = dict(IDEAL, amp_white=1e-14, amp_flicker=1e-11, buf_white=1e-14, buf_flicker=1e-11)
    first = run_model(binary, tmp_path, params, noise=1, seed=3, settle=0.01, length=0.5)
    again = run_model(binary, tmp_path, params, noise=1, seed=3, settle=0.01, length=0.5)
    other = run_model(binary, tmp_path, params, noise=1, seed=4, settle=0.01, length=0.5)
    print(f"0.5 s noise records: {first.std() * 1e6:.2f} uVrms at seed 3, {other.std() * 1e6:.2f} uVrms at seed 4; "
          f"seed 3 repeats exactly: {numpy.array_equal(first, again)}")
    assert numpy.array_equal(first, again)
    assert abs(numpy.corrcoef(first, other)[0, 1]) < 0.05


def test_noise_off_draws_zero(noise_top, binary, tmp_path):
    _, pairs = read_pairs(noise_top, tmp_path, seed=5, count=1000, enabled=0)
    assert numpy.all(pairs == 0)
    params = dict(IDEAL, amp_white=1e-14, amp_flicker=1e-11, buf_white=1e-14, buf_flicker=1e-11)
    record = run_model(binary, tmp_path, params, noise=0, length=0.01)
    print(f"noise off: largest output {numpy.max(numpy.abs(record)):.3g} V")
    assert numpy.all(record == 0)


# Output noise at low frequency, where every source reaches OUT with a flat gain:
# the ladder's resistors and the amplifier through beta, the buffer through RF/RG and
# the divider's currents through RF.
def thermal(temp_k, resistance):
    return 4 * BOLTZMANN * temp_k * resistance


NOISE_CASES = {
    "ladder and divider resistors": (
        {}, lambda p: BETA ** 2 * thermal(300, p["r1"] + p["r2"] + p["r3"]) + BETA * thermal(300, p["rf"])),
    "divider resistors": (
        {"r1": 10.0, "r2": 10.0, "r3": 10.0},
        lambda p: BETA ** 2 * thermal(300, 30.0) + BETA * thermal(300, p["rf"])),
    "amplifier white": (
        {"temp_k": 1e-9, "amp_white": 1e-14}, lambda p: BETA ** 2 * 1e-14),
    "buffer white": (
        {"temp_k": 1e-9, "buf_white": 1e-14}, lambda p: (p["rf"] / p["rg"]) ** 2 * 1e-14),
    # in band the loop gain a0/beta holds the output noise down
    "amplifier output": (
        {"temp_k": 1e-9, "a0": 100.0, "amp_output": 1e-12}, lambda p: 1e-12 / (1 + p["a0"] / BETA) ** 2),
}
LOW, HIGH = 20.0, 300.0
NOISE_STEPS, NOISE_LENGTH = 4, 4.0


@pytest.mark.parametrize("case", NOISE_CASES)
def test_model_white_noise_level(binary, tmp_path, case):
    changes, expected_density = NOISE_CASES[case]
    params = dict(IDEAL, **changes)
    # Record every step, so the wideband noise of the ideal amplifier does not fold into the band
    record = run_model(binary, tmp_path, params, noise=1, seed=11, steps=NOISE_STEPS, every_step=1,
                       settle=0.01, length=NOISE_LENGTH)
    measured = aaf_model.band_rms(record, RATE * NOISE_STEPS, LOW, HIGH)
    expected = math.sqrt(expected_density(params) * (HIGH - LOW))
    print(f"{case}: {measured * 1e9:.1f} nVrms from {LOW:g} to {HIGH:g} Hz, expected {expected * 1e9:.1f} nVrms")
    assert measured == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("bank, gain", [("amp_flicker", BETA), ("buf_flicker", IDEAL["rf"] / IDEAL["rg"])])
def test_model_flicker_level(binary, tmp_path, bank, gain):
    coefficient = 1e-11
    params = dict(IDEAL, temp_k=1e-9, **{bank: coefficient})
    record = run_model(binary, tmp_path, params, noise=1, seed=12, steps=NOISE_STEPS, every_step=1,
                       length=NOISE_LENGTH)
    measured = aaf_model.band_rms(record, RATE * NOISE_STEPS, LOW, HIGH)
    expected = gain * math.sqrt(coefficient * math.log(HIGH / LOW))
    print(f"{bank}: {measured * 1e6:.3f} uVrms from {LOW:g} to {HIGH:g} Hz, expected {expected * 1e6:.3f} uVrms")
    assert measured == pytest.approx(expected, rel=0.1)


# Supply coupling
def supply_ratio(binary, folder, params, hz, amplitude=0.1):
    record = run_model(binary, folder, params, vdd_amp=amplitude, vdd_hz=hz, settle=1e-3, length=0.01)
    supply = amplitude * numpy.sin(2 * math.pi * hz * numpy.arange(len(record)) / RATE)
    return aaf_model.tone(record, RATE, hz) / aaf_model.tone(supply, RATE, hz)


def test_supply_flat_gain_and_sign(binary, tmp_path):
    params = dict(IDEAL, supply_gain=-0.001)
    ratio = supply_ratio(binary, tmp_path, params, 1e3)
    print(f"flat coupling at 1 kHz: {ratio.real:.6g} {ratio.imag:+.3g}j against -0.001")
    assert ratio.real == pytest.approx(-0.001, rel=0.01)
    assert abs(ratio.imag) < 1e-5


@pytest.mark.parametrize("hz", [1e3, 100e3])
def test_supply_zero(binary, tmp_path, hz):
    gain, zero_hz, pole_hz = -0.001, 10e3, 1e6
    params = dict(IDEAL, supply_gain=gain, supply_zero_hz=zero_hz, supply_pole_hz=pole_hz)
    ratio = supply_ratio(binary, tmp_path, params, hz)
    expected = gain * (1 + 1j * hz / zero_hz) / (1 + 1j * hz / pole_hz)
    print(f"zero at 10 kHz, {hz / 1e3:g} kHz: |H| {abs(ratio):.5g} against {abs(expected):.5g}, "
          f"phase {math.degrees(numpy.angle(ratio)):.2f} against {math.degrees(numpy.angle(expected)):.2f} deg")
    assert abs(ratio) == pytest.approx(abs(expected), rel=0.01)
    assert abs(ratio - expected) < 0.01 * abs(expected)


# Whole section
def test_ideal_section(binary, tmp_path):
    response = impulse_response(binary, tmp_path, IDEAL)
    corner = aaf_model.f3db_hz(response, step_s())
    passband = aaf_model.transfer(response, step_s(), 100.0)[0]
    print(f"ideal section: f3db {corner:.2f} Hz, gain at 100 Hz {abs(passband):.5f} "
          f"at {math.degrees(numpy.angle(passband)):.3f} deg")
    assert corner == pytest.approx(8000, rel=0.01)
    assert abs(passband) == pytest.approx(1.4831, rel=0.005)
    assert passband.real > 0


def test_step_count(binary, tmp_path):
    corners = {}
    for steps in (64, 128):
        corners[steps] = aaf_model.f3db_hz(impulse_response(binary, tmp_path, IDEAL, steps), step_s(steps))
    print(f"f3db at 64 steps {corners[64]:.3f} Hz, at 128 steps {corners[128]:.3f} Hz")
    assert corners[64] == pytest.approx(corners[128], rel=0.001)


def nodal_response(params, hz):
    """Transfer from IN to OUT from the node equations solved at s = j 2 pi f."""
    p = params
    s = 2j * math.pi * hz
    tau = p["a0"] / (2 * math.pi * p["gbw_hz"])
    divider = p["rg"] / (p["rf"] + p["rg"])
    # rows N1, N2, N3, OUT; columns v1, v2, v3, vo; the right side holds the IN terms
    matrix = numpy.array([
        [s * (p["c1"] + p["c12"] + p["c13"] + p["c1o"] + p["ci1"]) + 1 / p["r1"] + 1 / p["r2"],
         -s * p["c12"] - 1 / p["r2"], -s * p["c13"], -s * p["c1o"]],
        [-s * p["c12"] - 1 / p["r2"],
         s * (p["cn2"] + p["c2"] + p["c12"] + p["c23"] + p["ci2"]) + 1 / p["r2"] + 1 / p["r3"],
         -s * p["c23"] - 1 / p["r3"], -s * p["c2"]],
        [-s * p["c13"], -s * p["c23"] - 1 / p["r3"],
         s * (p["c3"] + p["c13"] + p["c23"] + p["c3o"] + p["ci3"]) + 1 / p["r3"], -s * p["c3o"]],
        [0, 0, -p["a0"], s * tau + 1 + p["a0"] * divider],
    ])
    source = numpy.array([1 / p["r1"] + s * p["ci1"], s * p["ci2"], s * p["ci3"], 0])
    return numpy.linalg.solve(matrix, source)[3]


def test_parasitics_against_nodal_solution(binary, tmp_path):
    params = dict(IDEAL, cn2=1.0e-12, c12=0.5e-12, c13=0.2e-12, c23=0.3e-12, c1o=0.4e-12, c3o=0.6e-12,
                  ci1=0.3e-12, ci2=0.1e-12, ci3=0.05e-12, a0=3e4, gbw_hz=1.2e6)
    response = impulse_response(binary, tmp_path, params)
    for hz in (100.0, 1e3, 5e3, 8e3, 12e3, 20e3):
        model = aaf_model.transfer(response, step_s(), hz)[0]
        nodal = nodal_response(params, hz)
        print(f"{hz / 1e3:5g} kHz: model {abs(model):.5f} at {math.degrees(numpy.angle(model)):8.3f} deg, "
              f"nodal {abs(nodal):.5f} at {math.degrees(numpy.angle(nodal)):8.3f} deg")
        assert abs(model - nodal) < 1e-3 * abs(nodal)


# Record readings
def test_band_rms_white_noise():
    density, rate, count = 1e-14, RATE, 2 ** 17
    generator = numpy.random.default_rng(2024)
    samples = generator.normal(0.0, math.sqrt(density * rate / 2), count)
    measured = aaf_model.band_rms(samples, rate, 100.0, 10e3)
    expected = math.sqrt(density * (10e3 - 100.0))
    print(f"white noise: {measured * 1e6:.4f} uVrms from 100 Hz to 10 kHz, expected {expected * 1e6:.4f}")
    assert measured == pytest.approx(expected, rel=0.05)


def test_band_rms_of_a_tone():
    samples = 1e-3 * numpy.cos(2 * math.pi * 1e3 * numpy.arange(6400) / RATE + 0.4) + 0.2
    measured = aaf_model.band_rms(samples, RATE, 500.0, 2e3)
    print(f"1 mV tone: {measured * 1e6:.2f} uVrms, expected {1e-3 / math.sqrt(2) * 1e6:.2f}")
    assert measured == pytest.approx(1e-3 / math.sqrt(2), rel=0.01)
    assert aaf_model.band_rms(samples, RATE, 3e3, 30e3) < 1e-3 * 1e-3


def test_tone_amplitude_and_phase():
    index = numpy.arange(640)
    samples = 0.3 * numpy.cos(2 * math.pi * 1e3 * index / RATE + 0.7)
    samples += 0.05 * numpy.cos(2 * math.pi * 3e3 * index / RATE)
    value = aaf_model.tone(samples, RATE, 1e3)
    print(f"1 kHz cosine: {abs(value):.6f} at {numpy.angle(value):.6f} rad")
    assert value == pytest.approx(0.3 * numpy.exp(0.7j), abs=1e-9)


def test_tone_alias_that_folds():
    index = numpy.arange(640)
    samples = 0.3 * numpy.cos(2 * math.pi * 100e3 * index / RATE + 0.7)
    value = aaf_model.tone(samples, RATE, 100e3)
    folded = aaf_model.tone(samples, RATE, 28e3)
    print(f"100 kHz cosine: {abs(value):.6f} at {numpy.angle(value):.6f} rad; "
          f"read at 28 kHz, {numpy.angle(folded):.6f} rad")
    assert value == pytest.approx(0.3 * numpy.exp(0.7j), abs=1e-9)
    assert folded == pytest.approx(0.3 * numpy.exp(-0.7j), abs=1e-9)


def test_tone_refuses_partial_periods_and_edges():
    samples = numpy.zeros(640)
    with pytest.raises(aaf_model.ModelError, match="not a whole number"):
        aaf_model.tone(samples, RATE, 1.05e3)
    with pytest.raises(aaf_model.ModelError, match="half the rate"):
        aaf_model.tone(samples, RATE, 96e3)
    with pytest.raises(aaf_model.ModelError, match="DC"):
        aaf_model.tone(samples, RATE, 64e3)


# Refused inputs
def write_text_params(path, drop=None, add=(), replace=None):
    lines = [f"{name} {value!r}" for name, value in IDEAL.items() if name != drop]
    if replace:
        lines = [replace[1] if line.split()[0] == replace[0] else line for line in lines]
    path.write_text("# section parameters\n" + "\n".join(lines + list(add)) + "\n")
    return path


@pytest.mark.parametrize("name, kwargs, message", [
    ("missing", {"drop": "c13"}, "missing parameters: c13"),
    ("unknown", {"add": ["c99 1e-12"]}, "unknown parameter 'c99'"),
    ("not a number", {"replace": ("r1", "r1 87.75k")}, "'87.75k' is not a number"),
    ("nan", {"replace": ("r1", "r1 nan")}, "'nan' is not a number"),
    ("repeated", {"add": ["r2 1e3"]}, "'r2' is given twice"),
    ("two values", {"replace": ("r3", "r3 1e3 2e3")}, "expected a name and one value"),
    ("out of range", {"replace": ("r3", "r3 -1e3")}, "r1, r2, r3, rf and rg must be positive"),
])
def test_bad_params_file(binary, tmp_path, name, kwargs, message):
    params_path = write_text_params(tmp_path / "params.txt", **kwargs)
    with pytest.raises(aaf_model.ModelError, match=message) as error:
        aaf_model.run(binary, params_path, tmp_path / "out.txt", length=1e-3)
    print(f"{name}: {next(line for line in str(error.value).splitlines() if 'aaf_model' in line)}")


def test_write_params_refuses():
    with pytest.raises(aaf_model.ModelError, match="missing parameters: c2"):
        aaf_model.write_params("params.txt", {key: value for key, value in IDEAL.items() if key != "c2"})
    with pytest.raises(aaf_model.ModelError, match="unknown parameters: c4"):
        aaf_model.write_params("params.txt", dict(IDEAL, c4=1e-12))
    with pytest.raises(aaf_model.ModelError, match="not finite"):
        aaf_model.write_params("params.txt", dict(IDEAL, r1=math.inf))
    with pytest.raises(aaf_model.ModelError, match="not a number"):
        aaf_model.write_params("params.txt", dict(IDEAL, r1="many"))


def test_bad_plusargs(binary, tmp_path):
    params_path = tmp_path / "params.txt"
    aaf_model.write_params(params_path, IDEAL)
    command = [str(binary), f"+out={tmp_path / 'out.txt'}", "+length=1e-3"]
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"no +params: exit {result.returncode}")
    assert result.returncode != 0 and "+params=... is required" in result.stdout + result.stderr
    cases = [({"steps": "12abc"}, "not a whole number"), ({"length": 1.1e-5}, "not a whole number of 64 kS/s"),
             ({"noise": 2}, "must be 0 or 1"), ({"vin_amp": "0.1V"}, "is not a number"),
             ({"lenght": 1e-3}, "unknown plusargs: lenght")]
    for plusargs, message in cases:
        plusargs = dict({"length": 1e-3}, **plusargs)
        with pytest.raises(aaf_model.ModelError, match=message):
            aaf_model.run(binary, params_path, tmp_path / "out.txt", **plusargs)
    with pytest.raises(aaf_model.ModelError, match="cannot write"):
        aaf_model.run(binary, params_path, tmp_path / "absent" / "out.txt", length=1e-3)


def test_bad_records(tmp_path):
    with pytest.raises(aaf_model.ModelError, match="no such file"):
        aaf_model.read_record(tmp_path / "absent.txt", 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(aaf_model.ModelError, match="empty"):
        aaf_model.read_record(empty, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0\n2.0e-3\nabc\n")
    with pytest.raises(aaf_model.ModelError, match="not a record"):
        aaf_model.read_record(garbled, 3)
    columns = tmp_path / "columns.txt"
    columns.write_text("1 2\n3 4\n")
    with pytest.raises(aaf_model.ModelError, match="columns"):
        aaf_model.read_record(columns, 2)
    short = tmp_path / "short.txt"
    short.write_text("1\n2\n")
    with pytest.raises(aaf_model.ModelError, match="expected 3 points, found 2"):
        aaf_model.read_record(short, 3)


def test_bad_responses():
    step = step_s()
    with pytest.raises(aaf_model.ModelError, match="has not decayed"):
        aaf_model.f3db_hz(first_order(8000, step, 0.1e-3), step)
    with pytest.raises(aaf_model.ModelError, match="no -3 dB crossing"):
        aaf_model.f3db_hz(first_order(5e6, step, 20e-6), step)
    with pytest.raises(aaf_model.ModelError, match="too coarse"):
        aaf_model.band_rms(numpy.ones(640), RATE, 100.0, 1e3)
