"""Long records on the real-number model"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy

import aaf_model

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(16)
RATE = aaf_model.SAMPLE_RATE
STEPS = 64
IMPULSE_LENGTH = 4e-3
# alias sweep, 32 kHz to 200 kHz, leaving out the tones that land on DC or on half the rate
ALIAS_HZ = [hz for hz in numpy.arange(32.5e3, 200.01e3, 500.0) if hz % 32e3]
ALIAS_AMPLITUDE = 0.1
REFERENCE_HZ = 1e3
TONE_SETTLE, TONE_LENGTH = 5e-3, 0.01
# long spectrum: a 1 kHz tone at 1.2 Vpp out, with noise
SPECTRUM_LENGTH = 4.0
SPECTRUM_SETTLE = 0.01
SPECTRUM_SEED = 20261225
BAND = (20.0, 20e3)


def searched_code(folder):
    """The code that the model bench's trim search chose, from its log."""
    log = folder / "command.log"
    if not log.is_file():
        raise aaf_model.ModelError(f"{log} is missing; run the model bench at this corner first")
    found = re.findall(r"(?m)^code = (\S+)", log.read_text())
    if len(found) != 1:
        raise aaf_model.ModelError(f"{log} prints no single searched code")
    return int(float(found[0]))


def parameters(folder, code):
    path = folder / f"model_code{code}.txt"
    if not path.is_file():
        raise aaf_model.ModelError(f"{path} is missing; run the model bench at this corner first")
    return path


def passband(binary, params, scratch):
    response = aaf_model.run(binary, params, scratch / "impulse.txt", steps=STEPS, impulse=1, length=IMPULSE_LENGTH,
                             every_step=1)
    step = 1 / (RATE * STEPS)
    return response, step, abs(aaf_model.transfer(response, step, REFERENCE_HZ)[0])


def trim_table(binary, runs, scratch, out):
    rows = []
    for corner in CORNERS:
        folder = runs / corner
        for code in CODES:
            response, step, _ = passband(binary, parameters(folder, code), scratch)
            rows.append((corner, code, aaf_model.f3db_hz(response, step)))
        print(f"trim table: {corner} from {rows[-16][2]:.0f} Hz at code 0 to {rows[-1][2]:.0f} Hz at code 15")
    with open(out / "model_trim_table.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("corner", "code", "model_f3db_hz"))
        writer.writerows((corner, code, f"{value:.1f}") for corner, code, value in rows)
    return rows


def amplifier_shift(binary, runs, scratch):
    """Corner shift of the finite amplifier at code 7, against the same model with an ideal one."""
    shifts = {}
    for corner in CORNERS:
        source = parameters(runs / corner, 7)
        ideal = scratch / "ideal.txt"
        lines = []
        for line in source.read_text().splitlines():
            name = line.split()[0] if line.split() else ""
            lines.append({"a0": "a0 1e7", "gbw_hz": "gbw_hz 1e12"}.get(name, line))
        ideal.write_text("\n".join(lines) + "\n")
        readings = []
        for path in (source, ideal):
            response, step, _ = passband(binary, path, scratch)
            readings.append(aaf_model.f3db_hz(response, step))
        shifts[corner] = (readings[0] / readings[1] - 1) * 100
        print(f"amplifier shift: {corner} code 7 {readings[0]:.1f} Hz, {readings[1]:.1f} Hz with an ideal amplifier, "
              f"{shifts[corner]:+.3f} %")
    return shifts


def alias_sweep(binary, runs, scratch, out):
    rows = []
    for corner in CORNERS:
        params = parameters(runs / corner, searched_code(runs / corner))
        _, _, gain = passband(binary, params, scratch)
        for hz in ALIAS_HZ:
            samples = aaf_model.run(binary, params, scratch / "alias.txt", steps=STEPS, vin_amp=ALIAS_AMPLITUDE,
                                    vin_hz=hz, settle=TONE_SETTLE, length=TONE_LENGTH)
            alias = abs(aaf_model.tone(samples, RATE, hz)) / ALIAS_AMPLITUDE
            rows.append((corner, hz, 20 * math.log10(gain / alias)))
        worst = min((row for row in rows if row[0] == corner), key=lambda row: row[2])
        print(f"alias rejection: {corner} worst {worst[2]:.1f} dB at {worst[1] / 1e3:.1f} kHz")
    with open(out / "model_alias_rejection.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(("corner", "input_hz", "rejection_db"))
        writer.writerows((corner, f"{hz:.0f}", f"{value:.2f}") for corner, hz, value in rows)
    return rows


def long_spectrum(binary, runs, scratch, out):
    """Output samples of a 1 kHz tone with every noise source on, at tt and its searched code."""
    params = parameters(runs / "tt", searched_code(runs / "tt"))
    _, _, gain = passband(binary, params, scratch)
    amplitude = 0.6 / gain
    samples = aaf_model.run(binary, params, scratch / "spectrum.txt", steps=aaf_model.NOISE_STEPS, noise=1, seed=SPECTRUM_SEED,
                            vin_amp=amplitude, vin_hz=REFERENCE_HZ, settle=SPECTRUM_SETTLE, length=SPECTRUM_LENGTH)
    count = len(samples)
    tone = aaf_model.tone(samples, RATE, REFERENCE_HZ)
    rest = samples - numpy.real(tone * numpy.exp(2j * math.pi * REFERENCE_HZ * numpy.arange(count) / RATE))
    noise = aaf_model.band_rms(rest, RATE, *BAND)
    print(f"long spectrum: {count} samples, tone {abs(tone):.4f} V peak, noise {noise * 1e6:.2f} uVrms at OUT, "
          f"{noise / gain * 1e6:.2f} uVrms input-referred, SNR {20 * math.log10(abs(tone) / math.sqrt(2) / noise):.1f} dB")
    window = 0.5 - 0.5 * numpy.cos(2 * math.pi * numpy.arange(count) / count)
    spectrum = numpy.fft.rfft((samples - samples.mean()) * window)
    density = numpy.sqrt(2 * numpy.abs(spectrum) ** 2 / (RATE * numpy.sum(window ** 2)))
    frequency = numpy.arange(len(spectrum)) * RATE / count
    numpy.savetxt(out / "model_spectrum.csv", numpy.column_stack([frequency, density]), delimiter=",",
                  header="frequency_hz,density_v_per_rthz", comments="", fmt="%.6e")
    return {"tone_v": abs(tone), "noise_out_uvrms": noise * 1e6, "noise_in_uvrms": noise / gain * 1e6}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/aaf.sim.model/spec/model",
                        help="run folders of the model bench, one a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build/records")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    scratch = arguments.out / "scratch"
    scratch.mkdir(exist_ok=True)

    # build once
    print("building the model")
    binary = aaf_model.build(scratch / "model")

    trim_table(binary, arguments.runs, scratch, arguments.out)
    amplifier_shift(binary, arguments.runs, scratch)
    alias_sweep(binary, arguments.runs, scratch, arguments.out)
    long_spectrum(binary, arguments.runs, scratch, arguments.out)
    print(f"tables in {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except aaf_model.ModelError as error:
        sys.exit(f"records: {error}")
