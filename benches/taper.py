"""Tapered and untapered ladders on schematic .noise"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from trimmed import ERRORS, RunError, contributions, environment_of

ROOT = Path(__file__).resolve().parent.parent
LADDERS = ROOT / "benches" / "taper_ladders.sp"
TARGET_HZ = 8000
# f3db must land within this fraction of the target, and the passband within this of 20 log beta
CORNER_TOLERANCE = 0.01
PASSBAND_TOLERANCE_DB = 0.1
# a 1 % corner error moves the loss at 16 kHz by about 0.26 dB
STOPBAND_TOLERANCE_DB = 0.5
STOPBAND_HZ = (16e3, 24e3)

# label, ladder cell, divider cell, beta of the divider's units
DESIGNS = (("tapered", "ladder_tapered", "aaf_divider", 1 + 14 / 29),
           ("untapered", "ladder_untapered", "divider_equal", 1 + 29 / 29))

# top-level instances whose noise is reported on its own
GROUPS = {"xladder": "ladder", "xdivider": "divider", "xamp": "amplifier", "xbuffer": "buffer"}

DECK = """* {label} ladder, response and noise
.include {header}
.include {netlist}
.include {ladders}
.param factor={factor}

* filter from 1 kOhm, quiet mid-rail
Vsupply VDD 0 {{vdd}}
Vclock_supply VDDCLK 0 {{vdd}}
Vsignal source 0 dc {{vdd/2}} ac 1
Rsource source IN 1k
Xfeed VMID 0 vmid_feed level={{vdd/2}}

* the IP's blocks around the test ladder
Xbias VDD 0 VBP aaf_bias
Xbuffer VMID VMB VBP VDD 0 aaf_buffer
Xamp N3 INN OUT VBP VDD 0 aaf_opamp
Xdivider OUT INN VMB 0 {divider}
Xladder IN N1 N2 N3 OUT 0 {ladder} factor={{factor}}

* start Newton near mid-rail, away from false solutions held up by junction breakdown
.nodeset v(OUT)={{vdd/2}} v(VMB)={{vdd/2}} v(VBP)={{vdd-1.1}} v(N1)={{vdd/2}} v(N2)={{vdd/2}} v(N3)={{vdd/2}} v(INN)={{vdd/2}}

* ADC switch held closed, as while it tracks
Vclock CLK 0 {{vdd}}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler

.control
ac dec 100 100 40k
meas ac g0 find vdb(OUT) at=100
let edge = g0 - 3
meas ac f3 when vdb(OUT)=edge fall=1
meas ac g16 find vdb(OUT) at={stop_low}
meas ac g24 find vdb(OUT) at={stop_high}
echo "response f3db $&f3 passband $&g0 at16 $&g16 at24 $&g24"
noise v(OUT) Vsignal dec 40 20 20k 1
set filetype=ascii
write {label}_band.raw
.endc
.end
"""


def butterworth_db(frequency):
    return -10 * math.log10(1 + (frequency / TARGET_HZ) ** 6)


def typical_devices():
    """True where the kit's devices sit at their typical corner, so the drawn values must hold as they are."""
    return (os.environ.get("SIGNOFF_PROCESS") == "tt" and os.environ.get("SIGNOFF_RES", "typ") == "typ"
            and os.environ.get("SIGNOFF_CAP", "typ") == "typ")


def simulate(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running ngspice on {path}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if ERRORS.match(line)]
    if done.returncode != 0 or trouble:
        raise RunError(f"ngspice failed on {name} (exit {done.returncode}): {'; '.join(trouble[:3]) or 'see ' + name + '.log'}")
    return log


def response(log):
    found = re.findall(r"(?m)^response f3db (\S+) passband (\S+) at16 (\S+) at24 (\S+)", log)
    if len(found) != 1:
        raise RunError(f"expected one response line in the log, found {len(found)}")
    values = [float(value) for value in found[0]]
    if not all(math.isfinite(value) for value in values) or values[0] <= 0:
        raise RunError(f"the response holds no -3 dB point or no number: {found[0]}")
    return dict(zip(("f3db_hz", "passband_db", "at16_db", "at24_db"), values))


def run_design(label, ladder, divider, folder):
    """AC and noise of one ladder. Away from typical devices the capacitors are scaled once to recentre the corner."""
    values = dict(header=environment_of("SIGNOFF_HEADER"), netlist=environment_of("SIGNOFF_NETLIST"), ladders=LADDERS,
                  label=label, ladder=ladder, divider=divider, stop_low=STOPBAND_HZ[0], stop_high=STOPBAND_HZ[1])
    factor = 1.0
    log = simulate(DECK.format(factor=factor, **values), folder, label)
    result = response(log)
    print(f"{label}: f3db {result['f3db_hz']:.1f} Hz with the drawn capacitors", file=sys.stderr, flush=True)

    # The corner goes as 1/C, so one step lands within about 0.1 %, as a continuous trim would
    if not typical_devices():
        factor = result["f3db_hz"] / TARGET_HZ
        log = simulate(DECK.format(factor=f"{factor:.6f}", **values), folder, label)
        result = response(log)
        print(f"{label}: f3db {result['f3db_hz']:.1f} Hz with the capacitors scaled by {factor:.4f}", file=sys.stderr,
              flush=True)
    result["cap_factor"] = factor
    result["raw"] = folder / f"{label}_band.raw"
    return result


def check_response(label, beta, result):
    """The drawn or recentred response against the ideal Butterworth."""
    errors = []
    if abs(result["f3db_hz"] / TARGET_HZ - 1) > CORNER_TOLERANCE:
        errors.append(f"f3db {result['f3db_hz']:.1f} Hz lies outside {CORNER_TOLERANCE:.0%} of {TARGET_HZ} Hz")
    if abs(result["passband_db"] - 20 * math.log10(beta)) > PASSBAND_TOLERANCE_DB:
        errors.append(f"passband {result['passband_db']:.3f} dB against {20 * math.log10(beta):.3f} dB for beta {beta:.4f}")
    for frequency, key in zip(STOPBAND_HZ, ("at16_db", "at24_db")):
        gain = result[key] - result["passband_db"]
        if abs(gain - butterworth_db(frequency)) > STOPBAND_TOLERANCE_DB:
            errors.append(f"{gain:.2f} dB at {frequency / 1e3:g} kHz against {butterworth_db(frequency):.2f} dB")
    if errors:
        raise RunError(f"the {label} ladder misses its response: {'; '.join(errors)}")


def rppd_count(text, cell):
    body = re.search(rf"(?ims)^\.subckt {cell}\b.*?^\.ends", text)
    if not body:
        raise RunError(f"no subcircuit {cell} to count resistors in")
    return len(re.findall(r"(?im)^x\S*\s.*\brppd\b", body[0]))


def noise_shares(label, ladder, divider, result):
    """Input-referred noise of the whole filter and of each block, in uVrms."""
    total, devices = contributions(result["raw"])
    if abs(math.sqrt(sum(value ** 2 for value in devices.values())) / total - 1) > 0.02:
        raise RunError(f"{label}: the device contributions do not add up to the total output noise")

    # every rppd of the bench must appear among the noise sources
    cells = Path(environment_of("SIGNOFF_NETLIST")).read_text() + LADDERS.read_text()
    expected = sum(rppd_count(cells, cell) for cell in ("aaf_bias", "aaf_opamp", "aaf_buffer", divider, ladder))
    found = sum(1 for name in devices if re.search(r"\.nr\d*$", name))
    if found != expected:
        raise RunError(f"{label}: {found} poly resistors appear among the noise sources, but the bench has {expected}")

    # group the sources by the bench's top-level instance, and the ladder's units by resistor
    power = {}
    for name, value in devices.items():
        top = name.split(".")[0]
        group = GROUPS.get(top, "rest")
        power[group] = power.get(group, 0) + value ** 2
        if group == "ladder":
            resistor = re.match(r"xladder\.x(r\d)_", name)
            if resistor:
                power[resistor[1]] = power.get(resistor[1], 0) + value ** 2
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:6]:
        print(f"{label}: {name} gives {value * 1e6:.3f} uVrms at OUT", file=sys.stderr)

    passband = 10 ** (result["passband_db"] / 20)
    shares = {"output_uvrms": total * 1e6, "input_uvrms": total / passband * 1e6}
    for group in ("ladder", "r1", "r2", "r3", "divider", "amplifier", "buffer", "rest"):
        shares[f"{group}_uvrms"] = math.sqrt(power.get(group, 0)) / passband * 1e6
    return shares


def main():
    folder = Path(environment_of("SIGNOFF_DIR"))
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: {environment_of('SIGNOFF_VDD')} V, "
          f"{environment_of('SIGNOFF_TEMP')} C", file=sys.stderr, flush=True)

    # one ngspice run a ladder, two at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(run_design, label, ladder, divider, folder) for label, ladder, divider, _ in DESIGNS}
        results = {label: job.result() for label, job in jobs.items()}

    figures = {f"ideal_gain_{frequency / 1e3:g}k_db": butterworth_db(frequency) for frequency in STOPBAND_HZ}
    for label, ladder, divider, beta in DESIGNS:
        result = results[label]
        check_response(label, beta, result)
        figures[f"{label}_f3db_hz"] = result["f3db_hz"]
        figures[f"{label}_passband_db"] = result["passband_db"]
        figures[f"{label}_gain_16k_db"] = result["at16_db"] - result["passband_db"]
        figures[f"{label}_gain_24k_db"] = result["at24_db"] - result["passband_db"]
        figures[f"{label}_cap_factor"] = result["cap_factor"]
        for name, value in noise_shares(label, ladder, divider, result).items():
            figures[f"{label}_{name}"] = value
    figures["input_noise_ratio"] = figures["untapered_input_uvrms"] / figures["tapered_input_uvrms"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"taper: {error}")
