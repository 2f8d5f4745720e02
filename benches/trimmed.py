"""Trim search at 27 C and 3.3 V, then the corner's own AC, noise or supply run"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).parent))
import measure

ROOT = Path(__file__).resolve().parent.parent
SEARCH_TEMP, SEARCH_SUPPLY = 27, 3.3
TARGET_HZ = 8000
NOMINAL_CODE = 7
BAND = (20, 20e3)
# Fold the noise at HOLD, where the ADC's switch and 4 pF limit its bandwidth. On the schematic OUT's
# own density stays near 6 nV/rtHz from 30 MHz to 300 MHz, so a fold of OUT grows with every decade added.
FOLD_TOP = 100e6
OUT_TOP = 10e6
CHECK_TOP = 1e9
LOOP_EDGE = 1e6
HOLD_FARAD = 4e-12
BOLTZMANN = 1.380649e-23
# A decade sweep stops short of its end unless a point lands on it, so sweep one step past the limit
OVERSHOOT = 10 ** (1 / 40)
# response shape against an ideal third-order Butterworth of its own corner
SHAPE_BAND = (10, 40e3)
# The largest noise contributions printed to the log
LISTED = 8

CIRCUIT = """
.param code={nominal} supply={supply} ripple=0
.temp {temp}

* filter from 1 kOhm, quiet mid-rail, trim pins at VDD levels
Vsupply VDD 0 dc {{supply}} ac {{ripple}}
Vclock_supply VDDCLK 0 {{supply}}
Vsignal source 0 dc {{supply/2}} ac {{1-ripple}}
Rsource source IN 1k
Xfeed VMID 0 vmid_feed level={{supply/2}}
Xcode TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 trim_drive code={{code}}
Xfilter IN OUT VMID TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 aaf

* Start Newton near mid-rail, because the operating point of a mismatch sample can wander off to
* a false solution held up by junction breakdown
.nodeset v(VMID)={{supply/2}} v(OUT)={{supply/2}} v(Xfilter.VMB)={{supply/2}} v(Xfilter.VBP)={{supply-1.1}}
.nodeset v(Xfilter.Xcore.N1)={{supply/2}} v(Xfilter.Xcore.N2)={{supply/2}} v(Xfilter.Xcore.N3)={{supply/2}} v(Xfilter.Xcore.INN)={{supply/2}}


* trim bank's quiet supply held for the operating point
Xquiet Xfilter.Xcore.Xtrim.VDDQ 0 quiet_hold level={{supply}}

* ADC switch held closed, as while it tracks
Vclock CLK 0 {{supply}}
Xadc OUT HOLD CLK VDDCLK 0 adc_sampler
"""

# f3db falls as the code rises, so bisect for the last code at or above the target and
# compare it with the next one. Every step is one AC run of the same sample.
SEARCH = """
let lo = 0
let hi = 15
let f3_lo = -1
let f3_hi = -1
let runs = 0
let searching = 1
while searching > 0
  let trial = -1
  if hi - lo > 1
    let trial = floor((lo + hi) / 2)
  else
    if f3_lo < 0
      let trial = lo
    else
      if f3_hi < 0
        let trial = hi
      else
        let searching = 0
      end
    end
  end
  if trial >= 0
    alterparam code = $&trial
    reset
    ac dec 100 100 40k
    let runs = runs + 1
    let f3 = -1
    meas ac g0 find vdb(OUT) at=100
    let edge = g0 - 3
    meas ac f3 when vdb(OUT)=edge fall=1
    echo "search code $&trial f3db $&f3 gain $&g0"
    if f3 < 0
      echo "search failed at code $&trial"
      let searching = 0
    end
    if hi - lo > 1
      if f3 >= {target}
        let lo = trial
        let f3_lo = f3
      else
        let hi = trial
        let f3_hi = f3
      end
    else
      if trial = lo
        let f3_lo = f3
      else
        let f3_hi = f3
      end
    end
  end
end
let chosen = hi
if abs(f3_lo - {target}) <= abs(f3_hi - {target})
  let chosen = lo
end
echo "chosen code $&chosen after $&runs runs"
"""

# The filter's passband gain is +3.4 dB; a false operating point read -38 dB to -76 dB
LOWEST_GAIN_DB = -6

# Return to the corner's supply and temperature; reset restores the deck's .temp
CORNER = """
alterparam code = {code}
alterparam supply = {supply}
alterparam ripple = {ripple}
reset
option temp = {temp}
"""

CUTOFF = """
ac dec 100 100 40k
let f3 = -1
meas ac g0 find vdb(OUT) at=100
let edge = g0 - 3
meas ac f3 when vdb(OUT)=edge fall=1
echo "{label} f3db $&f3"
"""

NOISE = """
ac dec 10 100 1k
meas ac passband_db find vdb(OUT) at=100
echo "passband gain $&passband_db dB"
noise v(OUT) Vsignal dec 40 20 20k 1
set filetype=ascii
write band.raw
noise v(OUT) Vsignal dec 40 20 10meg
setplot previous
wrdata spectrum.dat onoise_spectrum
noise v(HOLD) Vsignal dec 40 20 {stop} 1
setplot previous
set filetype=binary
write sources.raw
"""

# the noise bench's runs, with HOLD read to 1 GHz to check its upper limit, and OUT to 100 MHz
SAMPLED = """
ac dec 10 100 1k
meas ac passband_db find vdb(OUT) at=100
echo "passband gain $&passband_db dB"
noise v(OUT) Vsignal dec 40 20 10meg
setplot previous
wrdata spectrum.dat onoise_spectrum
noise v(OUT) Vsignal dec 40 20 {out_stop}
setplot previous
wrdata out_spectrum.dat onoise_spectrum
noise v(HOLD) Vsignal dec 40 20 {stop} 1
setplot previous
set filetype=binary
write sources.raw
"""

# curves kept in the run folder for the datasheet's plots
RESPONSE = """
ac dec 50 10 1meg
let response_db = vdb(OUT)
wrdata response.dat response_db
"""

REJECTION = """
ac dec 40 20 1meg
meas ac gain_1k find vdb(OUT) at=1k
meas ac gain_100k find vdb(OUT) at=100k
echo "supply gain $&gain_1k dB at 1 kHz, $&gain_100k dB at 100 kHz"
meas ac gain_band max vdb(OUT) from={low} to={high}
meas ac worst_hz max_at vdb(OUT) from={low} to={high}
echo "supply band gain $&gain_band dB at $&worst_hz Hz"
let rejection_db = -vdb(OUT)
wrdata rejection.dat rejection_db
"""

# A transient operating point is taken when Newton, gmin and source stepping all fail, and with the default
# run it leaves the 100 nF mid-rail feed uncharged, so it counts as a failed run.
TRANSIENT_OP = re.compile(r"(?i)^\s*note: transient op started")
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|.*no such vector|"
                    r"note: transient op started|"
                    r".*is not a valid .* line, ignored|.*unable to open|.*undefined parameter|.*too (few|many) parameters|"
                    r".*could not find a valid modelname|.*operating point failed|search failed)")


class RunError(Exception):
    """A simulation that failed or printed something that can't be read."""


def environment_of(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set; run this through signoff or set it by hand")
    return value


def deck(mode, corner_supply, corner_temp):
    lines = [f"* trim search and {mode} run",
             f".include {environment_of('SIGNOFF_HEADER')}",
             f".include {environment_of('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'circuits' / 'aaf.sp'}",
             CIRCUIT.format(nominal=NOMINAL_CODE, supply=SEARCH_SUPPLY, temp=SEARCH_TEMP),
             ".control", SEARCH.format(target=TARGET_HZ)]
    ripple = 1 if mode == "psrr" else 0
    lines.append(CORNER.format(code="$&chosen", supply=corner_supply, ripple=ripple, temp=corner_temp))
    if mode == "trim":
        lines.append(CUTOFF.format(label="trimmed"))
        lines.append(RESPONSE)
        lines.append(CORNER.format(code=NOMINAL_CODE, supply=corner_supply, ripple=0, temp=corner_temp))
        lines.append(CUTOFF.format(label="untrimmed"))
    elif mode == "noise":
        lines.append(NOISE.format(stop=f"{FOLD_TOP * OVERSHOOT:g}"))
    elif mode == "sampled":
        lines.append(SAMPLED.format(stop=f"{CHECK_TOP * OVERSHOOT:g}", out_stop=f"{FOLD_TOP * OVERSHOOT:g}"))
    else:
        lines.append(REJECTION.format(low=BAND[0], high=BAND[1]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder, name, transient_op=False):
    """Run a deck; transient_op allows the fallback operating point where the deck runs it long enough."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running ngspice on {path}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines()
               if ERRORS.match(line) and not (transient_op and TRANSIENT_OP.match(line))]
    if done.returncode != 0 or trouble:
        raise RunError(f"ngspice failed (exit {done.returncode}): {'; '.join(trouble[:3]) or 'see ' + name + '.log'}")
    return log


def number(log, pattern, what):
    found = re.findall(pattern, log)
    if len(found) != 1:
        raise RunError(f"expected one line of {what} in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{what} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what} is {value}")
    return value


def search_result(log):
    """The chosen code and the search's steps, checked against the bisection's rules."""
    found = re.findall(r"(?m)^search code (\S+) f3db (\S+)(?: gain (\S+))?", log)
    steps = [(int(float(code)), float(f3)) for code, f3, _ in found]
    chosen = re.findall(r"(?m)^chosen code (\S+) after (\S+) runs", log)
    if not steps or len(chosen) != 1:
        raise RunError("the log holds no finished trim search")
    code, runs = int(float(chosen[0][0])), int(float(chosen[0][1]))
    if runs != len(steps) or not 0 <= code <= 15:
        raise RunError(f"the search chose code {code} after {runs} runs but logged {len(steps)}")
    if any(f3 <= 0 for _, f3 in steps):
        raise RunError("a search step found no -3 dB point")
    for (step, _), (_, _, gain) in zip(steps, found):
        if not gain:
            raise RunError(f"the search step at code {step} logged no gain")
        if float(gain) < LOWEST_GAIN_DB:
            raise RunError(f"the search step at code {step} has a gain of {float(gain):.1f} dB at 100 Hz, a false operating point")
    return code, steps


def contributions(path):
    """Integrated output noise of each device, from the summary of an ngspice noise run."""
    totals = read_raw(path)
    if "onoise_total" not in totals:
        raise RunError(f"{path} has no onoise_total")
    names = [name for name in totals if name.startswith("onoise_total_n.")]
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    # The summary's own per-device line does not match its sources for OSDI devices, so add the sources
    power = {}
    for name in names:
        if not totals[name] >= 0:
            raise RunError(f"{path}: noise source {name} gives {totals[name]}, which is not a noise")
        if name not in devices:
            owner = max((device for device in devices if name.startswith(device + "_")), key=len, default=None)
            if owner is None:
                raise RunError(f"{path}: noise source {name} belongs to no device")
            power[owner] = power.get(owner, 0) + totals[name] ** 2
    return totals["onoise_total"], {name.removeprefix("onoise_total_n."): math.sqrt(value) for name, value in power.items()}


def read_raw(path):
    """{variable: value} of a one-point ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the noise run wrote no summary")
    text = path.read_text()
    header = re.search(r"(?ms)^Variables:\n(.*?)^Values:\n(.*)", text)
    if not header:
        raise RunError(f"{path}: not an ascii raw file")
    names = [line.split("\t")[2] for line in header[1].splitlines() if line.strip()]
    values = header[2].split()
    if len(values) != len(names) + 1:
        raise RunError(f"{path}: {len(names)} variables but {len(values) - 1} values")
    table = {}
    for name, value in zip(names, values[1:]):
        table[re.sub(r"^v\((.*)\)$", r"\1", name)] = float(value)
    return table


def check_resistors(devices):
    """Every rppd of the netlist must appear among the noise sources."""
    netlist = Path(environment_of("SIGNOFF_NETLIST")).read_text().lower()
    # the filter holds one instance of each cell
    expected = 0
    for cell in ("aaf_ladder", "aaf_divider", "aaf_opamp", "aaf_buffer", "aaf_bias", "aaf_trim"):
        body = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends", netlist)
        if not body:
            raise RunError(f"the netlist has no subcircuit {cell}")
        expected += len(re.findall(r"(?m)^x\S*\s.*\brppd\b", body[0]))
    found = sum(1 for name in devices if re.search(r"\.nr\d*$", name))
    if found != expected:
        raise RunError(f"{found} poly resistors appear among the noise sources, but the netlist has {expected}")


# Blocks of the filter and its testbench, by instance path
BLOCKS = {
    "xfilter.xcore.xamp": ("aaf_opamp", "amplifier"),
    "xfilter.xcore.xdivider": ("aaf_divider", "divider"),
    "xfilter.xcore.xladder": ("aaf_ladder", "ladder"),
    "xfilter.xcore.xtrim": ("aaf_trim", "trim bank"),
    "xfilter.xbias": ("aaf_bias", "bias"),
    "xfilter.xbuffer": ("aaf_buffer", "buffer"),
    "xadc": (None, "ADC switch"),
    "xfeed": (None, "VMID feed"),
}
TOP_DEVICES = {"rsource": "source resistor"}
SAMPLER = "ADC switch"

# Parts of the drawn cells, by schematic instance name
PARTS = {
    "aaf_opamp": [(r"xm[12]", "input pair"), (r"xmtail", "tail"), (r"xm[34][ab]", "loads"),
                  (r"xm[56]", "output stage"), (r"xrz", "nulling resistor"), (r"xcc\d+", "Miller capacitor")],
    "aaf_divider": [(r"xrf_\d+", "RF"), (r"xrg_\d+", "RG")],
    "aaf_ladder": [(r"xr([123])_\d+", "R{}"), (r"xc([123])_\d+", "C{}")],
    "aaf_trim": [(r"xrq_\d+", "RQ"), (r"xcq_\d+", "CQ"), (r"xdq", "clamp"), (r"x[sht][123]_\d+[np]?", "switches"),
                 (r"x(?:inv|drv)\d+[np]", "inverters"), (r"xc([123])_\d+_\d+", "C{}")],
}


def schematic_part(cell, instance):
    for pattern, part in PARTS[cell]:
        found = re.fullmatch(pattern, instance)
        if found:
            return part.format(*found.groups())
    return None


def noise_part(source, aliases=None):
    """The part of the filter or testbench that an ngspice noise source belongs to.

    `source` is a name from the noise plots (onoise_n.xfilter.xcore.xladder.xr1_3.nr1_body thermal noise)
    or a device of the summary (xfilter.xcore.xladder.xr1_3.nr1). An extracted cell numbers its devices
    (x177), so `aliases` maps (cell, instance) to the schematic instance on the same nets."""
    name = re.sub(r"^[io]noise_(total_)?", "", source.strip().lower())
    name = re.sub(r"^[a-z]\.", "", name)
    path = name.split(".")
    if len(path) == 1:
        device = re.match(r"[a-z]\w*?(?=_|$)", path[0])
        if device and device[0] in TOP_DEVICES:
            return TOP_DEVICES[device[0]]
        raise RunError(f"noise source {source!r} is no device of the testbench")

    # Find the block, then the instance inside it
    block = max((key for key in BLOCKS if path[:-1][:len(key.split("."))] == key.split(".")),
                key=len, default=None)
    if block is None:
        raise RunError(f"noise source {source!r} lies in no block of the filter or its testbench")
    cell, label = BLOCKS[block]
    inside = path[len(block.split(".")):-1]
    if cell not in PARTS:
        return label
    if not inside:
        return f"{label} extracted resistors"
    if len(inside) != 1:
        raise RunError(f"noise source {source!r} lies {len(inside)} levels inside {cell}")
    instance = inside[0]
    part = schematic_part(cell, instance)
    if part is None and re.fullmatch(r"x\d+", instance):
        if (cell, instance) not in (aliases or {}):
            raise RunError(f"noise source {source!r} is an extracted device of {cell} with no known nets")
        alias = aliases[(cell, instance)]
        if alias == "":
            part = "dummies"
        elif alias is None:
            part = "unmatched devices"
        else:
            part = schematic_part(cell, alias)
    if part is None:
        raise RunError(f"noise source {source!r}: {cell} has no instance like {instance}")
    return f"{label} {part}"


def subcircuit_devices(text, cell):
    """{instance: (nets, model)} of the X devices of one subcircuit, and its ports; None if it is absent."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", re.sub(r"\n\+", " ", text))
    if not body:
        return None, None
    lines = body[1].lower().splitlines()
    ports = lines[0].split()
    devices = {}
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or not tokens[0].startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        devices[tokens[0]] = (positional[1:-1], positional[-1])
    return devices, set(ports)


def signatures(devices, ports):
    """What tells each device apart by its nets: a resistor by the ends of its series chain,
    a MOS by gate, channel and body, anything else by its set of nets."""
    terminals = {}
    for name, (nets, model) in devices.items():
        for net in nets[:2] if model == "rppd" else nets:
            terminals.setdefault(net, []).append((name, model))
    through = {net for net, ends in terminals.items()
               if net not in ports and len(ends) == 2 and all(model == "rppd" for _, model in ends)}

    # Join the units of each chain through its inner nets
    chain = {name: {name} for name, (_, model) in devices.items() if model == "rppd"}
    for net in through:
        (first, _), (second, _) = terminals[net]
        if chain[first] is not chain[second]:
            merged = chain[first] | chain[second]
            for member in merged:
                chain[member] = merged

    result = {}
    for name, (nets, model) in devices.items():
        if model == "rppd":
            ends = {net for member in chain[name] for net in devices[member][0][:2]} - through
            result[name] = (model, frozenset(ends))
        elif "mos" in model and len(nets) == 4:
            result[name] = (model, nets[1], frozenset((nets[0], nets[2])), nets[3])
        else:
            result[name] = (model, frozenset(nets))
    return result


def extracted_aliases(netlist, schematics=ROOT / "circuits"):
    """(cell, instance) of every numbered device of the drawn cells, mapped to a schematic instance
    on the same nets, to "" for a dummy with every terminal on one net, or to None if none matches."""
    aliases = {}
    for cell in PARTS:
        devices, ports = subcircuit_devices(netlist, cell)
        numbered = [name for name in devices or {} if re.fullmatch(r"x\d+", name)]
        if not numbered:
            continue
        drawn = signatures(devices, ports)
        schematic = signatures(*subcircuit_devices((schematics / f"{cell}.sp").read_text(), cell))
        candidates = {}
        for name, signature in schematic.items():
            candidates.setdefault(signature, {}).setdefault(schematic_part(cell, name), name)
        for name in numbered:
            found = candidates.get(drawn[name], {})
            if len(set(devices[name][0])) == 1:
                aliases[(cell, name)] = ""
            else:
                aliases[(cell, name)] = next(iter(found.values())) if len(found) == 1 else None
    return aliases


def read_spectra(path):
    """Frequencies, names and the density table (points by names) of a binary raw noise1 plot."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the noise run wrote no spectra")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    if "Plotname: Noise Spectral Density Curves" not in header or not re.search(r"(?m)^Flags: real", header):
        raise RunError(f"{path}: holds no real noise density curves")
    points = int(re.search(r"(?m)^No. Points:\s*(\d+)", header)[1])
    names = [line.split("\t")[2] for line in header.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    values = numpy.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != points * len(names):
        raise RunError(f"{path}: {len(names)} variables at {points} points but {values.size} values")
    table = values.reshape(points, len(names))
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise RunError(f"{path}: no frequency or onoise_spectrum")
    return table[:, 0], names, table


def leaf_sources(names):
    """Indices of the output noise sources that have no sources of their own below them."""
    present = set(names)
    parents = set()
    for name in names:
        for position in [index for index, letter in enumerate(name) if letter == "_"]:
            if name[:position] in present:
                parents.add(name[:position])
    return [index for index, name in enumerate(names) if name.startswith("onoise_")
            and name != "onoise_spectrum" and name not in parents]


def folded_sources(folder, tops, aliases):
    """Folded power at the node of sources.raw, for each upper limit: the total and each part's."""
    frequency, names, table = read_spectra(folder / "sources.raw")
    if numpy.any(table[:, 1:] < 0) or not numpy.all(numpy.isfinite(table)):
        raise RunError(f"{folder / 'sources.raw'}: a noise density is negative or not a number")
    leaves = leaf_sources(names)
    total = names.index("onoise_spectrum")
    result = {}
    for top in tops:
        weights = measure.folding_weights(frequency, measure.SAMPLE_RATE, *BAND, top=top)
        power = weights @ table ** 2
        parts = {}
        for index in leaves:
            part = noise_part(names[index], aliases)
            parts[part] = parts.get(part, 0) + power[index]
        if abs(sum(parts.values()) / power[total] - 1) > 0.02:
            raise RunError(f"the sources fold to {sum(parts.values()):.4g} V2 up to {top:g} Hz but the total to {power[total]:.4g}")
        result[top] = (power[total], parts)
    return result


def netlist_aliases():
    return extracted_aliases(Path(environment_of("SIGNOFF_NETLIST")).read_text())


def noise_figures(folder, log):
    passband = 10 ** (number(log, r"(?m)^passband gain (\S+) dB", "passband gain") / 20)
    total, devices = contributions(folder / "band.raw")
    check_resistors(devices)
    if abs(math.sqrt(sum(value ** 2 for value in devices.values())) / total - 1) > 0.02:
        raise RunError("the device contributions do not add up to the total output noise")

    # Add up the units of each part, drawn or not
    aliases = netlist_aliases()
    parts = {}
    for name, value in devices.items():
        part = noise_part(name, aliases)
        parts[part] = parts.get(part, 0) + value ** 2
    for name, value in sorted(parts.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"contribution {name}: {math.sqrt(value) / passband * 1e6:.3f} uVrms input-referred", file=sys.stderr)
    frequency, (density,) = measure.read_wrdata(folder / "spectrum.dat", 1)
    direct = measure.band_rms(frequency, density, *BAND)
    print(f"band noise from the spectrum {direct / passband * 1e6:.3f} uVrms, from the summary {total / passband * 1e6:.3f}",
          file=sys.stderr)

    # Fold HOLD without the ADC's own switch, whose kT/C belongs to the ADC
    held, held_parts = folded_sources(folder, [FOLD_TOP], aliases)[FOLD_TOP]
    own = sum(value for part, value in held_parts.items() if part != SAMPLER)
    estimate = measure.folded_rms(frequency, density, measure.SAMPLE_RATE, *BAND)
    print(f"folded at HOLD to {FOLD_TOP:g} Hz: {math.sqrt(held) / passband * 1e6:.3f} uVrms, of which the ADC switch "
          f"{math.sqrt(held_parts.get(SAMPLER, 0)) / passband * 1e6:.3f}; OUT to {OUT_TOP:g} Hz gives "
          f"{estimate / passband * 1e6:.3f}", file=sys.stderr)
    for name, value in sorted(held_parts.items(), key=lambda item: -item[1])[:LISTED]:
        print(f"folded contribution {name}: {math.sqrt(value) / passband * 1e6:.3f} uVrms input-referred", file=sys.stderr)
    return {"input_uvrms": total / passband * 1e6, "folded_uvrms": math.sqrt(own) / passband * 1e6,
            "out_folded_uvrms": estimate / passband * 1e6, "passband_gain": passband}


def sampled_figures(folder, log, temp):
    passband = 10 ** (number(log, r"(?m)^passband gain (\S+) dB", "passband gain") / 20)

    def referred(power):
        return math.sqrt(power) / passband * 1e6

    def share(part, whole):
        return 100 * part / whole

    folded = folded_sources(folder, [OUT_TOP, LOOP_EDGE, FOLD_TOP, CHECK_TOP], netlist_aliases())
    total, parts = folded[FOLD_TOP]
    own = {top: sum(value for part, value in parts_at.items() if part != SAMPLER)
           for top, (_, parts_at) in folded.items()}

    # Fold OUT as the noise bench read it before, and to 100 MHz
    out = {}
    for top, name in ((OUT_TOP, "spectrum.dat"), (FOLD_TOP, "out_spectrum.dat")):
        frequency, (density,) = measure.read_wrdata(folder / name, 1)
        out[top] = measure.folding_weights(frequency, measure.SAMPLE_RATE, *BAND, top=min(top, frequency[-1])) @ density ** 2
    levels = ", ".join(f"{numpy.interp(point, frequency, density) * 1e9:.2f} at {point:g} Hz" for point in (1e6, 1e7, 3e7, 1e8))
    print(f"density at OUT in nV/rtHz: {levels}", file=sys.stderr)

    # Sampled kT/C of the hold capacitor, spread evenly up to Nyquist
    ktc = BOLTZMANN * (temp + 273.15) / HOLD_FARAD
    ktc_band = ktc * (BAND[1] - BAND[0]) / (measure.SAMPLE_RATE / 2)
    print(f"kT/C of {HOLD_FARAD * 1e12:g} pF at {temp:g} C: {math.sqrt(ktc) * 1e6:.2f} uVrms at HOLD, "
          f"{math.sqrt(ktc_band) * 1e6:.2f} uVrms of it in band", file=sys.stderr)

    # Each part's share of the folded power at HOLD, and how much of it comes from above 1 MHz
    print(f"parts of the folded power at HOLD to {FOLD_TOP:g} Hz, input-referred:", file=sys.stderr)
    _, low_parts = folded[LOOP_EDGE]
    figures = {"passband_gain": passband}
    for name, value in sorted(parts.items(), key=lambda item: -item[1]):
        above = share(value - low_parts.get(name, 0), value) if value > 0 else 0
        print(f"  {name}: {referred(value):.3f} uVrms, {share(value, total):.2f} % of the power, "
              f"{above:.0f} % of it from above {LOOP_EDGE:g} Hz", file=sys.stderr)
    print(f"  sum of the parts {share(sum(parts.values()), total):.3f} % of the total", file=sys.stderr)

    figures |= {
        "hold_uvrms": referred(total),
        "hold_10m_uvrms": referred(folded[OUT_TOP][0]),
        "hold_1g_uvrms": referred(folded[CHECK_TOP][0]),
        "out_10m_uvrms": referred(out[OUT_TOP]),
        "out_100m_uvrms": referred(out[FOLD_TOP]),
        "out_density_30m_nv": numpy.interp(30e6, frequency, density) * 1e9,
        "out_density_100m_nv": numpy.interp(FOLD_TOP, frequency, density) * 1e9,
        "above_10m_pct": share(total - folded[OUT_TOP][0], total),
        "above_100m_pct": share(folded[CHECK_TOP][0] - total, folded[CHECK_TOP][0]),
        "filter_uvrms": referred(own[FOLD_TOP]),
        "filter_above_10m_pct": share(own[FOLD_TOP] - own[OUT_TOP], own[FOLD_TOP]),
        "filter_above_100m_pct": share(own[CHECK_TOP] - own[FOLD_TOP], own[CHECK_TOP]),
        "out_10m_miss_pct": share(own[FOLD_TOP] - out[OUT_TOP], own[FOLD_TOP]),
        "switch_uvrms": referred(parts.get(SAMPLER, 0)),
        "switch_pct": share(parts.get(SAMPLER, 0), total),
        "ktc_uvrms": referred(ktc_band),
        "parts_sum_pct": share(sum(parts.values()), total),
    }
    for name, value in parts.items():
        figures["share_" + re.sub(r"\W+", "_", name.lower()) + "_pct"] = share(value, total)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("trim", "noise", "psrr", "sampled"))
    mode = parser.parse_args().mode
    folder = Path(environment_of("SIGNOFF_DIR"))
    supply, temp = float(environment_of("SIGNOFF_VDD")), float(environment_of("SIGNOFF_TEMP"))

    log = simulate(deck(mode, supply, temp), folder, mode)
    code, steps = search_result(log)
    for step, f3 in steps:
        print(f"search: code {step} gives {f3:.1f} Hz at {SEARCH_TEMP} C and {SEARCH_SUPPLY} V", file=sys.stderr)
    figures = {"code": code, "ac_runs": len(steps)}

    if mode == "trim":
        figures["f3db_hz"] = number(log, r"(?m)^trimmed f3db (\S+)", "trimmed f3db")
        figures["untrimmed_hz"] = number(log, r"(?m)^untrimmed f3db (\S+)", "untrimmed f3db")
        frequency, (response,) = measure.read_wrdata(folder / "response.dat", 1)
        figures["shape_db"], corner = measure.shape_deviation_db(frequency, response, *SHAPE_BAND)
        print(f"shape: corner {corner:.1f} Hz from the response, largest deviation {figures['shape_db']:.3f} dB "
              f"from {SHAPE_BAND[0]:g} Hz to {SHAPE_BAND[1]:g} Hz", file=sys.stderr)
    elif mode == "noise":
        figures |= noise_figures(folder, log)
    elif mode == "sampled":
        figures |= sampled_figures(folder, log, temp)
    else:
        found = re.findall(r"(?m)^supply gain (\S+) dB at 1 kHz, (\S+) dB at 100 kHz", log)
        if len(found) != 1:
            raise RunError("the log holds no supply gain")
        figures["psrr_1k_db"], figures["psrr_100k_db"] = (-float(value) for value in found[0])
        figures["psrr_band_db"] = -number(log, r"(?m)^supply band gain (\S+) dB", "supply band gain")
        figures["psrr_band_hz"] = number(log, r"(?m)^supply band gain \S+ dB at (\S+) Hz", "frequency of the band's worst rejection")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError) as error:
        sys.exit(f"trimmed: {error}")
