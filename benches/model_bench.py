"""Real-number model against the transistors"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).parent))
import measure
import trimmed
from trimmed import RunError, environment_of, number, simulate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import aaf_model

CODES = range(16)
# held nodes of the passives deck
SOURCES = ("in", "n1", "n2", "n3", "out")
BRANCHES = ("r1", "r2", "r3", "rf", "rg", "c1", "c2", "c3", "cn2")
SOURCE_OHM = 1e3
# Frequencies of the block fits
PASSIVE_HZ = 8e3
GAIN_LOW_HZ, GAIN_HIGH_HZ = 0.1, 10e3
NOISE_LOW_HZ, NOISE_HIGH_HZ = 1e3, 100e3
# the amplifier's output noise is read where the follower's loop no longer holds it down
OUTPUT_NOISE_HZ = (2e6, 8e6)
SUPPLY_HZ = (1e3, 100e3)
# Model runs
STEPS = 64
FINE_STEPS = 128
IMPULSE_LENGTH = 4e-3
NOISE_SETTLE, NOISE_LENGTH = 0.01, 0.5
SUPPLY_AMPLITUDE = 1e-3
SUPPLY_SETTLE, SUPPLY_LENGTH = 0.01, 0.01
SEED = 20261225
STEP_TOLERANCE_PCT = 0.1

# Block decks share the bench's supplies and the ADC load
SUPPLIES = """
Vsupply VDD 0 {vdd}
Vclock_supply VDDCLK 0 {vdd}
Vclock CLK 0 {vdd}
"""

AMPLIFIER = """
* amplifier open loop with the divider and the ADC load, its DC loop closed through 1 GOhm
Xbias VDD 0 VBP aaf_bias
Vinp INP 0 dc {vdd/2} ac 1
Xamp INP INN OUT VBP VDD 0 aaf_opamp
Rdc OUT INN 1g
Cdc INN 0 1
Vmb VMB 0 {vdd/2}
Xdivider OUT LOADMID VMB 0 aaf_divider
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler
.nodeset v(OUT)={vdd/2} v(VBP)={vdd-1.1}
.control
ac lin 1 %(low)g %(low)g
let gain_low = mag(v(OUT))
print gain_low
ac lin 1 %(high)g %(high)g
let gain_high = mag(v(OUT))
print gain_high
.endc
"""

AMPLIFIER_INPUT = """
* amplifier input in its closed loop, as in the filter
Xbias VDD 0 VBP aaf_bias
Vinp INP 0 dc {vdd/2} ac 1
Xamp INP INN OUT VBP VDD 0 aaf_opamp
Vmb VMB 0 {vdd/2}
Xdivider OUT INN VMB 0 aaf_divider
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler
.nodeset v(OUT)={vdd/2} v(INN)={vdd/2} v(VBP)={vdd-1.1}
.control
ac lin 1 %(hz)g %(hz)g
let input_imag = imag(-i(Vinp))
print input_imag
.endc
"""

# Every ladder node is held by a source, so each run gives one column of the admittance matrix
PASSIVES = """
* ladder, trim bank and divider admittances
.param code=0 drive1=0 drive2=0 drive3=0 drive_inn=0
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={code}
Vin IN 0 dc {vdd/2} ac 0
Vn1 N1 0 dc {vdd/2} ac {drive1}
Vn2 N2 0 dc {vdd/2} ac {drive2}
Vn3 N3 0 dc {vdd/2} ac {drive3}
Vout OUT 0 dc {vdd/2} ac 0
Vinn INN 0 dc {vdd/2} ac {drive_inn}
Vmb VMB 0 dc {vdd/2} ac 0
Xladder IN N1 N2 N3 OUT 0 aaf_ladder
Xtrim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf_trim
Xdivider OUT INN VMB 0 aaf_divider

* Start the bit inverters at their code's levels. With every node held, Newton and both kinds of
* stepping still failed at code 9 on the extracted trim bank and fell back to a transient point.
.nodeset v(Xtrim.trimb0)={vdd*(1-(code-2*floor(code/2)))} v(Xtrim.trimb1)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
+ v(Xtrim.trimb2)={vdd*(1-(floor(code/4)-2*floor(code/8)))} v(Xtrim.trimb3)={vdd*(1-(floor(code/8)-2*floor(code/16)))}

* trim bank's quiet supply held for the operating point
Xquiet Xtrim.VDDQ 0 quiet_hold level={vdd}

* the core's estimated wires between leaves
Cwire_n1 N1 0 30f
Cwire_n2 N2 0 30f
Cwire_n3 N3 0 30f
.control
alterparam drive_inn = 1
reset
ac lin 1 %(hz)g %(hz)g
let divider_out = real(-i(Vout))
let divider_mb = real(-i(Vmb))
echo "divider $&divider_out $&divider_mb"
alterparam drive_inn = 0
%(columns)s
.endc
"""

COLUMN = """
alterparam code = %(code)d
alterparam drive%(node)d = 1
reset
ac lin 1 %(hz)g %(hz)g
%(currents)s
alterparam drive%(node)d = 0
"""

NOISE_BLOCKS = """
* amplifier as a follower and the buffer, each with a noiseless load
Xbias VDD 0 VBP aaf_bias
Vinp INP 0 dc {vdd/2} ac 1
Xamp INP OUT OUT VBP VDD 0 aaf_opamp
Cload OUT 0 4p
Vbuffer_in BUFIN 0 dc {vdd/2} ac 1
Xbuffer BUFIN VMB VBP VDD 0 aaf_buffer
Vmid MID 0 {vdd/2}
Rload VMB MID 20k noisy=0
.nodeset v(OUT)={vdd/2} v(VMB)={vdd/2} v(VBP)={vdd-1.1}
.control
set filetype=ascii
noise v(OUT) Vinp dec 20 10 10meg
setplot previous
wrdata amplifier_noise.dat inoise_spectrum onoise_spectrum
noise v(VMB) Vbuffer_in dec 20 10 1meg
setplot previous
wrdata buffer_noise.dat inoise_spectrum
.endc
"""

SUPPLY_POINTS = """
ac lin 1 %(hz)g %(hz)g
let supply_real = real(v(OUT))
let supply_imag = imag(v(OUT))
echo "supply gain at %(hz)g Hz $&supply_real $&supply_imag"
"""


def block_deck(title, body):
    return "\n".join([f"* {title}", f".include {environment_of('SIGNOFF_HEADER')}",
                      f".include {environment_of('SIGNOFF_NETLIST')}", SUPPLIES, body, ".end", ""])


def printed(log, name):
    """A value printed by ngspice's print command as `name = value`."""
    return number(log, rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", name)


def amplifier_figures(folder):
    log = simulate(block_deck("amplifier open loop", AMPLIFIER % {"low": GAIN_LOW_HZ, "high": GAIN_HIGH_HZ}),
                   folder, "amplifier")
    gain_low, gain_high = printed(log, "gain_low"), printed(log, "gain_high")
    if not gain_low > gain_high > 1:
        raise RunError(f"the amplifier's gain {gain_low:.4g} at {GAIN_LOW_HZ} Hz and {gain_high:.4g} at {GAIN_HIGH_HZ} Hz "
                       "do not fall like a one-pole amplifier")
    # one pole through both points
    pole = GAIN_HIGH_HZ / math.sqrt((gain_low / gain_high) ** 2 - 1)
    log = simulate(block_deck("amplifier input", AMPLIFIER_INPUT % {"hz": PASSIVE_HZ}), folder, "amplifier_input")
    input_c = printed(log, "input_imag") / (2 * math.pi * PASSIVE_HZ)
    return {"a0": gain_low, "gbw_hz": gain_low * pole, "amplifier_input": input_c}


def currents(code, node):
    """Control lines that echo the current into the network at each held node."""
    lines = []
    for source in SOURCES:
        lines.append(f"let real_{source} = real(-i(V{source}))")
        lines.append(f"let imag_{source} = imag(-i(V{source}))")
        lines.append(f'echo "column {code} n{node} {source} $&real_{source} $&imag_{source}"')
    return "\n".join(lines)


def admittances(log):
    """{(code, driven node): {held node: admittance}} from the echoed columns."""
    table = {}
    for code, node, source, real, imag in re.findall(r"(?m)^column (\d+) (n\d) (\w+) (\S+) (\S+)\s*$", log):
        column = table.setdefault((int(code), node), {})
        if source in column:
            raise RunError(f"the log holds the current of {source} twice for code {code}, {node}")
        column[source] = complex(float(real), float(imag))
    return table


def passive_figures(folder):
    columns = "".join(COLUMN % {"code": code, "node": node, "hz": PASSIVE_HZ, "currents": currents(code, node)}
                      for code in CODES for node in (1, 2, 3))
    log = simulate(block_deck("passives", PASSIVES % {"hz": PASSIVE_HZ, "columns": columns}), folder, "passives")
    omega = 2 * math.pi * PASSIVE_HZ
    # divider from the INN column
    found = re.findall(r"(?m)^divider (\S+) (\S+)\s*$", log)
    if len(found) != 1:
        raise RunError(f"expected one line of divider currents in the log, found {len(found)}")
    rf, rg = (-1 / float(value) for value in found[0])

    table = admittances(log)
    values = {}
    for code in CODES:
        try:
            y1, y2, y3 = (table[code, node] for node in ("n1", "n2", "n3"))
        except KeyError as missing:
            raise RunError(f"the log holds no admittance column {missing}") from None
        for column in (y1, y2, y3):
            if set(column) != {"in", "n1", "n2", "n3", "out"}:
                raise RunError(f"an admittance column of code {code} holds {sorted(column)}")

        def coupling(column, node):
            return -column[node].imag / omega

        def to_ground(column):
            return sum(column.values()).imag / omega

        values[code] = {
            "r1": -1 / y1["in"].real + SOURCE_OHM, "r2": -1 / y1["n2"].real, "r3": -1 / y2["n3"].real,
            "rf": rf, "rg": rg,
            "c1": to_ground(y1), "c2": coupling(y2, "out"), "c3": to_ground(y3), "cn2": to_ground(y2),
            "c12": coupling(y1, "n2"), "c13": coupling(y1, "n3"), "c23": coupling(y2, "n3"),
            "c1o": coupling(y1, "out"), "c3o": coupling(y3, "out"),
            "ci1": coupling(y1, "in"), "ci2": coupling(y2, "in"), "ci3": coupling(y3, "in"),
        }
        # a distributed resistor's end-to-end term may be negative, so only the branches must be positive
        for name, value in values[code].items():
            if not math.isfinite(value) or (name in BRANCHES and value <= 0):
                raise RunError(f"{name} at code {code} is {value:.4g}, which is no part value")
    return values


def density_fit(path, label, columns=1):
    """White and 1/f parts of an input-referred density through its values at two frequencies."""
    frequency, (density, *_) = measure.read_wrdata(path, columns)
    power = density ** 2
    low, high = (float(numpy.interp(numpy.log(hz), numpy.log(frequency), power)) for hz in (NOISE_LOW_HZ, NOISE_HIGH_HZ))
    flicker = (low - high) / (1 / NOISE_LOW_HZ - 1 / NOISE_HIGH_HZ)
    white = high - flicker / NOISE_HIGH_HZ
    if not (white > 0 and flicker >= 0):
        raise RunError(f"the {label}'s density ({math.sqrt(low) * 1e9:.3g} nV/rtHz at {NOISE_LOW_HZ:g} Hz, "
                       f"{math.sqrt(high) * 1e9:.3g} at {NOISE_HIGH_HZ:g} Hz) gives no white and 1/f parts")
    for hz in (100, 10e3):
        fitted = math.sqrt(white + flicker / hz) * 1e9
        measured = math.sqrt(float(numpy.interp(numpy.log(hz), numpy.log(frequency), power))) * 1e9
        print(f"{label} noise at {hz:g} Hz: {measured:.2f} nV/rtHz simulated, {fitted:.2f} fitted", file=sys.stderr)
    return white, flicker


def output_noise(path, white, flicker, a0, gbw_hz):
    """White density at the amplifier's output, inside its loop, from the follower's output noise above its bandwidth.

    The follower passes the input noise by T = A/(1 + A) and the output noise by 1/(1 + A), with the
    one-pole A of the model, so the input part is taken off before the output part is read.
    """
    frequency, (_, output) = measure.read_wrdata(path, 2)
    band = (frequency >= OUTPUT_NOISE_HZ[0]) & (frequency <= OUTPUT_NOISE_HZ[1])
    if band.sum() < 3:
        raise RunError(f"{path} holds too few points from {OUTPUT_NOISE_HZ[0]:g} Hz to {OUTPUT_NOISE_HZ[1]:g} Hz")
    gain = a0 / (1 + 1j * frequency[band] * a0 / gbw_hz)
    passed = (white + flicker / frequency[band]) * numpy.abs(gain / (1 + gain)) ** 2
    residual = (output[band] ** 2 - passed) * numpy.abs(1 + gain) ** 2
    if numpy.any(residual <= 0):
        raise RunError("the follower's output noise above its bandwidth is below what its input noise explains")
    value = float(numpy.mean(residual))
    print(f"amplifier output noise: {math.sqrt(value) * 1e9:.2f} nV/rtHz from {OUTPUT_NOISE_HZ[0] / 1e6:g} MHz "
          f"to {OUTPUT_NOISE_HZ[1] / 1e6:g} MHz", file=sys.stderr)
    return value


def noise_blocks(folder, amplifier):
    simulate(block_deck("block noise", NOISE_BLOCKS), folder, "block_noise")
    amp_white, amp_flicker = density_fit(folder / "amplifier_noise.dat", "amplifier", columns=2)
    amp_output = output_noise(folder / "amplifier_noise.dat", amp_white, amp_flicker, amplifier["a0"],
                              amplifier["gbw_hz"])
    buf_white, buf_flicker = density_fit(folder / "buffer_noise.dat", "buffer")
    return {"amp_white": amp_white, "amp_flicker": amp_flicker, "amp_output": amp_output,
            "buf_white": buf_white, "buf_flicker": buf_flicker}


# Each code is reset and starts from nodesets, with the bit inverters at the code's levels. Without
# these, Newton and both kinds of stepping failed at code 13 at ss_cold under the planted C2 fault.
# The trim search's own benches go without them, because there they made Newton fail at code 11 at
# ff_hot. Should Newton and both steppings still fail, ngspice settles the circuit in a transient,
# which must run for 20 ms so that the testbench's 100 nF mid-rail feed charges. Every code's point
# is checked against mid-rail before its AC run.
FALLBACK = "optran 0 0 0 10u 20m 0"
INVERTERS = """
.nodeset v(Xfilter.Xcore.Xtrim.trimb0)={supply*(1-(code-2*floor(code/2)))}
+ v(Xfilter.Xcore.Xtrim.trimb1)={supply*(1-(floor(code/2)-2*floor(code/4)))}
+ v(Xfilter.Xcore.Xtrim.trimb2)={supply*(1-(floor(code/4)-2*floor(code/8)))}
+ v(Xfilter.Xcore.Xtrim.trimb3)={supply*(1-(floor(code/8)-2*floor(code/16)))}
"""
OPERATING_POINT = """
op
let vmid_offset = v(VMID) - %(middle)g
let out_offset = v(OUT) - %(middle)g
echo "operating point code %(code)d $&vmid_offset $&out_offset"
"""
POINT_TOLERANCE = {"vmid": 1e-3, "out": 20e-3}

# The passband point and a sweep over the corners of every code, with the trim search's density of points
CODE_CUTOFF = """
ac lin 1 100 100
let edge = vdb(OUT) - 3
set code_edge = "$&edge"
ac dec 100 1k 40k
let f3 = -1
meas ac f3 when vdb(OUT)=$code_edge fall=1
echo "code %(code)d f3db $&f3"
"""


def check_points(log):
    """Every code's operating point sits at mid-rail, whichever way ngspice found it."""
    found = {int(code): (float(vmid), float(out))
             for code, vmid, out in re.findall(r"(?m)^operating point code (\d+) (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(CODES):
        raise RunError(f"the log holds operating points of codes {sorted(found)}, not of every code")
    for code, (vmid, out) in found.items():
        if abs(vmid) > POINT_TOLERANCE["vmid"] or abs(out) > POINT_TOLERANCE["out"]:
            raise RunError(f"the operating point at code {code} has VMID {vmid * 1e3:+.2f} mV and OUT {out * 1e3:+.2f} mV "
                           "off mid-rail, so it is no DC solution of the filter")


def filter_deck(supply, temp):
    """Trim search, AC at every code, .noise and supply AC at the searched code, all at the corner."""
    lines = [f"* filter at every code", f".include {environment_of('SIGNOFF_HEADER')}",
             f".include {environment_of('SIGNOFF_NETLIST')}", f".include {ROOT / 'circuits' / 'aaf.sp'}",
             trimmed.CIRCUIT.format(nominal=trimmed.NOMINAL_CODE, supply=trimmed.SEARCH_SUPPLY, temp=trimmed.SEARCH_TEMP),
             INVERTERS,
             ".control", FALLBACK, trimmed.SEARCH.format(target=trimmed.TARGET_HZ),
             # keep the code in a variable, because the vector goes with its plot
             'set searched = "$&chosen"']
    lines.append(trimmed.CORNER.format(code="$searched", supply=supply, ripple=0, temp=temp))
    lines.append(trimmed.NOISE.format(stop=f"{trimmed.FOLD_TOP * trimmed.OVERSHOOT:g}"))
    lines.append(trimmed.CORNER.format(code="$searched", supply=supply, ripple=1, temp=temp))
    lines += [SUPPLY_POINTS % {"hz": hz} for hz in SUPPLY_HZ]
    for code in CODES:
        lines.append(trimmed.CORNER.format(code=code, supply=supply, ripple=0, temp=temp))
        lines.append(OPERATING_POINT % {"code": code, "middle": supply / 2})
        lines.append(CODE_CUTOFF % {"code": code})
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def supply_fit(gains, pole_hz):
    """Gain, zero and pole of the supply term through the transistors' gains at the two frequencies."""
    (low_hz, high_hz), (low, high) = SUPPLY_HZ, (abs(gains[hz]) for hz in SUPPLY_HZ)
    sign = 1.0 if gains[low_hz].real >= 0 else -1.0
    ratio = (high / low) ** 2 * (1 + (high_hz / pole_hz) ** 2) / (1 + (low_hz / pole_hz) ** 2)
    if ratio >= 1:
        inverse_square = (ratio - 1) / (high_hz ** 2 - ratio * low_hz ** 2)
        if inverse_square <= 0:
            raise RunError(f"the supply gain rises from {low:.4g} to {high:.4g}, faster than one zero can follow")
        zero = 1 / math.sqrt(inverse_square)
        gain = low * math.sqrt((1 + (low_hz / pole_hz) ** 2) / (1 + (low_hz / zero) ** 2))
        return {"supply_gain": sign * gain, "supply_zero_hz": zero, "supply_pole_hz": pole_hz}
    # rejection rising with frequency: a pole alone, its zero out of reach
    ratio = (high / low) ** 2
    inverse_square = (1 - ratio) / (ratio * high_hz ** 2 - low_hz ** 2)
    pole = 1 / math.sqrt(inverse_square)
    gain = low * math.sqrt(1 + (low_hz / pole) ** 2)
    return {"supply_gain": sign * gain, "supply_zero_hz": 1e15, "supply_pole_hz": pole}


def percent(model, reference):
    return abs(model / reference - 1) * 100


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = Path(environment_of("SIGNOFF_DIR"))
    supply, temp = float(environment_of("SIGNOFF_VDD")), float(environment_of("SIGNOFF_TEMP"))

    # blocks
    amplifier = amplifier_figures(folder)
    print(f"amplifier: A0 {amplifier['a0']:.4g}, GBW {amplifier['gbw_hz'] / 1e6:.4g} MHz, "
          f"input {amplifier['amplifier_input'] * 1e15:.1f} fF", file=sys.stderr)
    passives = passive_figures(folder)
    noise = noise_blocks(folder, amplifier)

    # transistors
    log = simulate(filter_deck(supply, temp), folder, "filter", transient_op=True)
    check_points(log)
    code, _ = trimmed.search_result(log)
    transistor_f3db = {step: number(log, rf"(?m)^code {step} f3db (\S+)", f"f3db at code {step}") for step in CODES}
    transistor_noise = trimmed.noise_figures(folder, log)
    gains = {}
    for hz in SUPPLY_HZ:
        found = re.findall(rf"(?m)^supply gain at {hz:g} Hz (\S+) (\S+)", log)
        if len(found) != 1:
            raise RunError(f"the log holds no supply gain at {hz:g} Hz")
        gains[hz] = complex(float(found[0][0]), float(found[0][1]))

    # model
    binary = aaf_model.build(folder / "model")
    common = {"temp_k": temp + 273.15, "a0": amplifier["a0"], "gbw_hz": amplifier["gbw_hz"]} | noise
    common |= supply_fit(gains, amplifier["gbw_hz"])
    model_f3db, step_change = {}, {}
    for step in CODES:
        params = common | passives[step]
        params["c3"] += amplifier["amplifier_input"]
        path = folder / f"model_code{step}.txt"
        aaf_model.write_params(path, params)
        readings = []
        for steps in (STEPS, FINE_STEPS):
            response = aaf_model.run(binary, path, folder / f"impulse_code{step}_{steps}.txt", steps=steps, impulse=1,
                                     length=IMPULSE_LENGTH, every_step=1)
            readings.append(aaf_model.f3db_hz(response, 1 / (measure.SAMPLE_RATE * steps)))
        model_f3db[step] = readings[0]
        step_change[step] = percent(readings[0], readings[1])
        print(f"code {step}: model {readings[0]:.1f} Hz (half step {readings[1]:.1f}), transistors "
              f"{transistor_f3db[step]:.1f} Hz, error {percent(readings[0], transistor_f3db[step]):.3f} %", file=sys.stderr)

    # keep the code table for the datasheet
    with open(folder / "f3db_codes.csv", "w") as table:
        table.write("code,model_hz,transistor_hz\n")
        for step in CODES:
            table.write(f"{step},{model_f3db[step]:.2f},{transistor_f3db[step]:.2f}\n")

    # sampled noise at the searched code, referred to the model's own passband gain
    searched = folder / f"model_code{code}.txt"
    response = aaf_model.run(binary, searched, folder / "impulse_passband.txt", steps=STEPS, impulse=1,
                             length=IMPULSE_LENGTH, every_step=1)
    passband = abs(aaf_model.transfer(response, 1 / (measure.SAMPLE_RATE * STEPS), 100.0)[0])
    samples = aaf_model.run(binary, searched, folder / "noise_record.txt", steps=aaf_model.NOISE_STEPS, noise=1, seed=SEED,
                            settle=NOISE_SETTLE, length=NOISE_LENGTH)
    model_noise = aaf_model.band_rms(samples, measure.SAMPLE_RATE, *trimmed.BAND) / passband * 1e6

    # rejection at both frequencies, in the samples
    model_rejection = {}
    for hz in SUPPLY_HZ:
        samples = aaf_model.run(binary, searched, folder / f"supply_{hz:g}.txt", steps=STEPS, vdd_amp=SUPPLY_AMPLITUDE,
                                vdd_hz=hz, settle=SUPPLY_SETTLE, length=SUPPLY_LENGTH)
        model_rejection[hz] = -20 * math.log10(abs(aaf_model.tone(samples, measure.SAMPLE_RATE, hz)) / SUPPLY_AMPLITUDE)
    transistor_rejection = {hz: -20 * math.log10(abs(gains[hz])) for hz in SUPPLY_HZ}
    for hz in SUPPLY_HZ:
        print(f"rejection at {hz:g} Hz: model {model_rejection[hz]:.2f} dB, transistors {transistor_rejection[hz]:.2f} dB",
              file=sys.stderr)

    # The model samples OUT at a 0.061 us step, which carries noise up to 8 MHz and leaves out the ADC
    # switch, so it is held against the transistors' OUT folded to 10 MHz, not against HOLD to 100 MHz.
    figures = {
        "code": code,
        "f3db_error_pct": max(percent(model_f3db[step], transistor_f3db[step]) for step in CODES),
        "model_f3db_hz": model_f3db[code],
        "transistor_f3db_hz": transistor_f3db[code],
        "step_change_pct": max(step_change.values()),
        "a0_db": 20 * math.log10(amplifier["a0"]),
        "gbw_mhz": amplifier["gbw_hz"] / 1e6,
        "model_noise_uvrms": model_noise,
        "folded_uvrms": transistor_noise["folded_uvrms"],
        "out_folded_uvrms": transistor_noise["out_folded_uvrms"],
        "noise_error_pct": percent(model_noise, transistor_noise["out_folded_uvrms"]),
        "psrr_error_db": max(abs(model_rejection[hz] - transistor_rejection[hz]) for hz in SUPPLY_HZ),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the step must not move the corner
    if figures["step_change_pct"] > STEP_TOLERANCE_PCT:
        worst = max(step_change, key=step_change.get)
        raise RunError(f"halving the model's step moves f3db by {step_change[worst]:.3f} % at code {worst}, "
                       f"more than {STEP_TOLERANCE_PCT} %")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, aaf_model.ModelError) as error:
        sys.exit(f"model: {error}")
