import math

import numpy
import pytest

import measure

RATE = measure.SAMPLE_RATE


def tone(count, cycles, amplitude, phase=0.0):
    index = numpy.arange(count)
    return amplitude * numpy.sin(2 * math.pi * cycles * index / count + phase)


# THD
def test_thd_known_harmonics():
    samples = tone(64, 1, 0.6) + tone(64, 2, 0.6e-3, 0.3) + tone(64, 3, 0.6 * 10 ** (-66 / 20), 1.1)
    expected = 10 * math.log10(1e-6 + 10 ** (-6.6))
    assert measure.thd_dbc(samples + 1.65, 1) == pytest.approx(expected, abs=0.01)


def test_thd_counts_harmonics_two_to_ten_only():
    samples = tone(64, 1, 1.0) + tone(64, 10, 1e-3) + tone(64, 11, 1e-1)
    assert measure.thd_dbc(samples, 1) == pytest.approx(-60, abs=0.01)


def test_thd_doubled_harmonic_moves_six_db():
    clean = measure.thd_dbc(tone(64, 1, 1.0) + tone(64, 3, 1e-3), 1)
    doubled = measure.thd_dbc(tone(64, 1, 1.0) + tone(64, 3, 2e-3), 1)
    assert doubled - clean == pytest.approx(20 * math.log10(2), abs=0.01)


def test_thd_refuses_harmonics_past_nyquist():
    with pytest.raises(measure.MeasureError, match="beyond"):
        measure.thd_dbc(tone(16, 1, 1.0), 1)


# Sampling instants
def test_track_and_hold_instants_fall_in_their_own_phase():
    time = numpy.linspace(0, 2e-3, 200001)
    tracking = (numpy.mod(time, measure.PERIOD) < measure.PERIOD / 2).astype(float)
    assert numpy.all(measure.sample(time, tracking, measure.track_ends(1e-3, 64)) == 1)
    assert numpy.all(measure.sample(time, tracking, measure.hold_ends(0.5e-3, 64)) == 0)


def test_samples_outside_the_run_fail():
    time = numpy.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.sample(time, time, measure.hold_ends(0.5e-3, 64))


# Alias rejection
def test_alias_bins():
    assert measure.alias_bin(1e3, RATE, 64) == 1
    assert measure.alias_bin(40e3, RATE, 64) == 24
    with pytest.raises(measure.MeasureError, match="does not fall on a bin"):
        measure.alias_bin(1.5e3, RATE, 64)


def test_tone_ratio_both_orders():
    time = numpy.arange(64) / RATE
    samples = numpy.sin(2 * math.pi * 1e3 * time) + 0.01 * numpy.sin(2 * math.pi * 40e3 * time + 0.4)
    assert measure.tone_ratio_db(samples, 1, 24) == pytest.approx(40, abs=0.01)
    assert measure.tone_ratio_db(samples, 24, 1) == pytest.approx(-40, abs=0.01)


# Noise integration
def test_white_noise_band():
    frequency = numpy.logspace(1, 5, 200)
    rms = measure.band_rms(frequency, numpy.full(200, 1e-9), 20, 20e3)
    assert rms == pytest.approx(1e-9 * math.sqrt(20e3 - 20), rel=1e-6)


def test_noise_gain_integral():
    # 1 nV/rtHz at the amplifier input, through the section's noise gain over beta, is 0.36 uV
    resistors, capacitors, beta = (87.75e3, 156.1e3, 156.1e3), (308.8e-12, 154.4e-12, 77.2e-12), 1.4831
    frequency = numpy.logspace(math.log10(20), math.log10(20e3), 2000)
    gain = []
    for point in frequency:
        s = 2j * math.pi * point
        r1, r2, r3 = resistors
        c1, c2, c3 = capacitors
        matrix = numpy.array([[1 / r1 + 1 / r2 + s * c1, -1 / r2, 0, 0],
                              [-1 / r2, 1 / r2 + 1 / r3 + s * c2, -1 / r3, -s * c2],
                              [0, -1 / r3, 1 / r3 + s * c3, 0],
                              [0, 0, -beta, 1]])
        gain.append(abs(numpy.linalg.solve(matrix, [0, 0, 0, beta])[3]) / beta)
    gain = numpy.array(gain)
    assert gain.max() == pytest.approx(3.63, abs=0.01)
    assert measure.band_rms(frequency, 1e-9 * gain, 20, 20e3) == pytest.approx(0.360e-6, abs=0.002e-6)


def test_band_outside_analysis_fails():
    with pytest.raises(measure.MeasureError, match="outside the analysis"):
        measure.band_rms([100, 1000], [1e-9, 1e-9], 20, 1000)


def test_negative_noise_fails():
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.band_rms([10, 100, 1000], [1e-9, -1e-9, 1e-9], 20, 500)


def test_folded_white_noise():
    frequency = numpy.logspace(math.log10(20), 7, 400)
    folded = measure.folded_rms(frequency, numpy.full(400, 1e-9), RATE, 20, 20e3)
    # every zone of 32 kHz folds onto 0 to 32 kHz, of which 20 Hz to 20 kHz is in band
    assert folded == pytest.approx(1e-9 * math.sqrt((1e7 - 20) * (20e3 - 20) / 32e3), rel=0.01)


def test_folding_maps_each_band_to_its_alias():
    frequency = numpy.array([20, 39.9e3, 40e3, 41e3, 41.1e3, 59.9e3, 60e3, 61e3, 61.1e3, 1e6])
    narrow_40k = numpy.where((frequency >= 40e3) & (frequency <= 41e3), 1e-7, 0.0)
    narrow_60k = numpy.where((frequency >= 60e3) & (frequency <= 61e3), 1e-7, 0.0)
    # 40 to 41 kHz lands on 23 to 24 kHz, out of band; 60 to 61 kHz on 3 to 4 kHz, in band
    assert measure.folded_rms(frequency, narrow_40k, RATE, 20, 20e3) < 1e-7
    assert measure.folded_rms(frequency, narrow_60k, RATE, 20, 20e3) == pytest.approx(1e-7 * math.sqrt(1e3), rel=0.1)


# Input files
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.dat", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1 0 2\n1e-6 1.1 1e-6 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not a wrdata table"):
        measure.read_wrdata(path, 2)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1e-6 1.1\n")
    with pytest.raises(measure.MeasureError, match="expected 2 signal columns"):
        measure.read_wrdata(path, 2)


# Response shape against a Butterworth of its own corner
SHAPE_FREQUENCY = numpy.logspace(1, 6, 251)


def second_order_db(frequency, corner):
    return -10 * numpy.log10(1 + (frequency / corner) ** 4)


def bump(frequency, centre, height):
    """A narrow bump of `height` dB on a log frequency scale"""
    return height * numpy.exp(-(numpy.log10(frequency / centre) / 0.03) ** 2)


@pytest.mark.parametrize("corner, gain", [(8000, 0.0), (4000, 3.42), (7680, -6.0)])
def test_shape_of_an_ideal_butterworth_reads_zero(corner, gain):
    print(f"ideal Butterworth at {corner} Hz with {gain} dB of passband gain")
    deviation, found = measure.shape_deviation_db(SHAPE_FREQUENCY, gain + measure.butterworth_db(SHAPE_FREQUENCY, corner))
    assert deviation < 0.02
    assert found == pytest.approx(corner, rel=1e-3)


def test_shape_of_a_second_order_response():
    print("second-order Butterworth at 8 kHz against a third-order one of the same corner")
    deviation, found = measure.shape_deviation_db(SHAPE_FREQUENCY, second_order_db(SHAPE_FREQUENCY, 8000))
    # the deviation grows with frequency, so it is largest at the last point under 40 kHz
    ratio = SHAPE_FREQUENCY[SHAPE_FREQUENCY <= 40e3].max() / 8000
    expected = 10 * math.log10(1 + ratio ** 6) - 10 * math.log10(1 + ratio ** 4)
    assert found == pytest.approx(8000, rel=1e-3)
    assert deviation == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(13.93, abs=0.01)


def test_shape_corner_off_by_two_is_seen():
    print("a Butterworth at 8 kHz read against one at 4 kHz")
    response = measure.butterworth_db(SHAPE_FREQUENCY, 8000)
    assert measure.shape_deviation_db(SHAPE_FREQUENCY, response)[0] < 0.02
    wrong = response - measure.butterworth_db(SHAPE_FREQUENCY, 8000) + measure.butterworth_db(SHAPE_FREQUENCY, 4000)
    deviation, found = measure.shape_deviation_db(SHAPE_FREQUENCY, wrong)
    assert found == pytest.approx(4000, rel=1e-3)
    assert deviation < 0.02
    # the same response judged at twice its corner
    ideal_at_double = measure.butterworth_db(SHAPE_FREQUENCY, 2 * found)
    inside = (SHAPE_FREQUENCY >= 10) & (SHAPE_FREQUENCY <= 40e3)
    assert numpy.abs(wrong - ideal_at_double)[inside].max() > 10


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_shape_takes_the_larger_deviation_in_either_order(first, second):
    print(f"bumps of {first} dB near 15 kHz and {second} dB near 30 kHz, each on a point of the grid")
    response = measure.butterworth_db(SHAPE_FREQUENCY, 8000)
    response = response + bump(SHAPE_FREQUENCY, 10 ** 4.18, first) + bump(SHAPE_FREQUENCY, 10 ** 4.48, second)
    deviation, _ = measure.shape_deviation_db(SHAPE_FREQUENCY, response)
    assert deviation == pytest.approx(0.5, abs=0.01)


def test_shape_ignores_what_lies_above_the_band():
    print("a 3 dB bump at 100 kHz, outside 10 Hz to 40 kHz")
    response = measure.butterworth_db(SHAPE_FREQUENCY, 8000) + bump(SHAPE_FREQUENCY, 1e5, 3.0)
    assert measure.shape_deviation_db(SHAPE_FREQUENCY, response)[0] < 0.02


@pytest.mark.parametrize("frequency, response, reason", [
    (SHAPE_FREQUENCY[:1], numpy.zeros(1), "matching"),
    (SHAPE_FREQUENCY, numpy.zeros(250), "matching"),
    (SHAPE_FREQUENCY[::-1], measure.butterworth_db(SHAPE_FREQUENCY[::-1], 8000), "rise"),
    (SHAPE_FREQUENCY, numpy.where(SHAPE_FREQUENCY > 1e5, numpy.nan, 0.0), "not numbers"),
    (SHAPE_FREQUENCY[SHAPE_FREQUENCY < 2e4], measure.butterworth_db(SHAPE_FREQUENCY[SHAPE_FREQUENCY < 2e4], 8000), "outside"),
    (SHAPE_FREQUENCY, numpy.zeros(251), "never falls"),
])
def test_shape_refuses_bad_input(frequency, response, reason):
    print(f"bad response: {reason}")
    with pytest.raises(measure.MeasureError, match=reason):
        measure.shape_deviation_db(frequency, response)
