import math
import random
from collections import Counter

import numpy
import pytest

from conftest import ROOT

import measure
import trimmed

RATE = measure.SAMPLE_RATE
LADDER = "xfilter.xcore.xladder"
DIVIDER = "xfilter.xcore.xdivider"
AMPLIFIER = "xfilter.xcore.xamp"
BLOCKS = {"aaf_ladder": LADDER, "aaf_divider": DIVIDER, "aaf_opamp": AMPLIFIER}


def as_extracted(cells=BLOCKS, seed=7):
    """The drawn cells' schematics as an extraction names them: devices numbered in a shuffled order,
    the unlabelled links inside resistor chains renamed, and a dummy added to each.
    Returns the text and {(cell, schematic name): number}."""
    generator = random.Random(seed)
    text, numbers = [], {}
    for cell in cells:
        schematic = (ROOT / "circuits" / f"{cell}.sp").read_text()
        devices, ports = trimmed.subcircuit_devices(schematic, cell)
        others = {net for nets, model in devices.values() if model != "rppd" for net in nets}
        nets = sorted({net for nets, _ in devices.values() for net in nets} - ports - others)
        renamed = dict(zip(nets, (f"net_{index}_{generator.randrange(100)}" for index in range(len(nets)))))
        names = list(devices)
        generator.shuffle(names)
        header = [line for line in schematic.splitlines() if line.lower().startswith(".subckt")]
        text.append(header[0])
        for number, name in enumerate(names):
            device_nets, model = devices[name]
            text.append(f"X{number} {' '.join(renamed.get(net, net.upper()) for net in device_nets)} {model}")
            numbers[(cell, name)] = f"x{number}"
        text.append(f"X{len(names)} VSS VSS cap_cmim w=40.83u l=40.83u")
        numbers[(cell, "dummy")] = f"x{len(names)}"
        text.append(".ends")
    return "\n".join(text) + "\n", numbers


@pytest.fixture(scope="module")
def extracted():
    text, numbers = as_extracted()
    return trimmed.extracted_aliases(text), numbers


@pytest.fixture(scope="module")
def aliases(extracted):
    return extracted[0]


# Schematic names
@pytest.mark.parametrize("source, part", [
    ("xfilter.xcore.xladder.xr1_3.nr1", "ladder R1"),
    ("onoise_n.xfilter.xcore.xladder.xr2_17.nr1_body thermal noise", "ladder R2"),
    ("onoise_total_n.xfilter.xcore.xladder.xr3_0.nr1_end 1 resistance thermal noise", "ladder R3"),
    ("onoise_r.xfilter.xcore.xladder.xc2_40.r1_thermal", "ladder C2"),
    ("xfilter.xcore.xdivider.xrf_13.nr1", "divider RF"),
    ("xfilter.xcore.xdivider.xrg_0.nr1", "divider RG"),
    ("onoise_n.xfilter.xcore.xamp.xm2.nsg13_hv_pmos_flicker", "amplifier input pair"),
    ("onoise_n.xfilter.xcore.xamp.xm4b.nsg13_hv_nmos_idid", "amplifier loads"),
    ("onoise_n.xfilter.xcore.xamp.xm5.nsg13_hv_nmos_idid", "amplifier output stage"),
    ("onoise_n.xfilter.xcore.xamp.xmtail.nsg13_hv_pmos_idid", "amplifier tail"),
    ("onoise_n.xfilter.xcore.xamp.xrz.nr1_body thermal noise", "amplifier nulling resistor"),
    ("onoise_r.xfilter.xcore.xamp.xcc3.r1_thermal", "amplifier Miller capacitor"),
    ("onoise_n.xfilter.xcore.xtrim.xrq_79.nr1_body thermal noise", "trim bank RQ"),
    ("onoise_n.xfilter.xcore.xtrim.xs2_3n.nsg13_hv_nmos_idid", "trim bank switches"),
    ("onoise_n.xfilter.xcore.xtrim.xdrv2p.nsg13_hv_pmos_idid", "trim bank inverters"),
    ("onoise_r.xfilter.xcore.xtrim.xc1_2_15.r1_thermal", "trim bank C1"),
    ("onoise_n.xfilter.xbias.xmk12.nsg13_hv_pmos_idid", "bias"),
    ("onoise_n.xfilter.xbuffer.xm3c.nsg13_hv_nmos_flicker", "buffer"),
    ("onoise_n.xadc.xswitchp.nsg13_hv_pmos_idid", "ADC switch"),
    ("onoise_r.xadc.xhold.r1_1overf", "ADC switch"),
    ("onoise_r.xfeed.rfeed_thermal", "VMID feed"),
    ("onoise_rsource_thermal", "source resistor"),
])
def test_schematic_names(source, part):
    assert trimmed.noise_part(source) == part


def test_neighbours_across_a_node_stay_apart_in_the_schematic():
    # the last RF unit and the first RG unit both end on INN
    assert trimmed.noise_part(f"{DIVIDER}.xrf_13.nr1") != trimmed.noise_part(f"{DIVIDER}.xrg_0.nr1")
    # units 1 and 10 of R1 are one part
    assert trimmed.noise_part(f"{LADDER}.xr1_1.nr1") == trimmed.noise_part(f"{LADDER}.xr1_10.nr1")


def test_schematic_netlist_needs_no_aliases():
    text = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in trimmed.PARTS)
    assert trimmed.extracted_aliases(text) == {}


# Extracted names
@pytest.mark.parametrize("cell, name, part", [
    ("aaf_ladder", "xr1_0", "ladder R1"),
    ("aaf_ladder", "xr1_9", "ladder R1"),
    ("aaf_ladder", "xr2_0", "ladder R2"),
    ("aaf_ladder", "xr2_17", "ladder R2"),
    ("aaf_ladder", "xr3_0", "ladder R3"),
    ("aaf_ladder", "xc1_0", "ladder C1"),
    ("aaf_ladder", "xc2_0", "ladder C2"),
    ("aaf_ladder", "xc3_0", "ladder C3"),
    ("aaf_ladder", "dummy", "ladder dummies"),
    ("aaf_divider", "xrf_13", "divider RF"),
    ("aaf_divider", "xrg_0", "divider RG"),
    ("aaf_divider", "dummy", "divider dummies"),
    ("aaf_opamp", "xm1", "amplifier input pair"),
    ("aaf_opamp", "xm2", "amplifier input pair"),
    ("aaf_opamp", "xm3a", "amplifier loads"),
    ("aaf_opamp", "xm5", "amplifier output stage"),
    ("aaf_opamp", "xmtail", "amplifier tail"),
    ("aaf_opamp", "xrz", "amplifier nulling resistor"),
    ("aaf_opamp", "xcc1", "amplifier Miller capacitor"),
])
def test_extracted_names(extracted, cell, name, part):
    aliases, numbers = extracted
    number = numbers[(cell, name)]
    assert trimmed.noise_part(f"onoise_n.{BLOCKS[cell]}.{number}.nr1_body thermal noise", aliases) == part


def test_extracted_neighbours_across_a_node_stay_apart(extracted):
    # R1 and R2 meet on N1, R2 and R3 on N2, RF and RG on INN
    aliases, numbers = extracted
    for cell, first, second in (("aaf_ladder", "xr1_9", "xr2_0"), ("aaf_ladder", "xr2_17", "xr3_0"),
                                ("aaf_divider", "xrf_13", "xrg_0")):
        parts = {trimmed.noise_part(f"{BLOCKS[cell]}.{numbers[(cell, name)]}.nr1", aliases) for name in (first, second)}
        print(f"{cell}: {first} and {second} read as {sorted(parts)}")
        assert len(parts) == 2


def test_every_extracted_unit_finds_its_part(aliases):
    counts = Counter(trimmed.noise_part(f"{BLOCKS[cell]}.{name}.nr1", aliases) for cell, name in aliases)
    print(dict(counts))
    assert counts["ladder R1"] == 10 and counts["ladder R2"] == 18 and counts["ladder R3"] == 18
    assert counts["ladder C1"] == 96 and counts["ladder C2"] == 48 and counts["ladder C3"] == 24
    assert counts["divider RF"] == 14 and counts["divider RG"] == 29
    assert counts["amplifier input pair"] == 2 and counts["amplifier output stage"] == 2
    assert counts["amplifier loads"] == 4 and counts["amplifier Miller capacitor"] == 4
    assert counts["ladder dummies"] == 1 and counts["divider dummies"] == 1
    assert not any("unmatched" in part for part in counts)


def test_extracted_device_on_unknown_nets_is_named_unmatched():
    text = ".subckt aaf_divider OUT INN VMB VSS\nX0 OUT VMB VSS rppd l=5.07u w=2u b=0\n.ends\n"
    aliases = trimmed.extracted_aliases(text)
    assert aliases == {("aaf_divider", "x0"): None}
    assert trimmed.noise_part(f"{DIVIDER}.x0.nr1", aliases) == "divider unmatched devices"


@pytest.mark.parametrize("source, reason", [
    ("onoise_n.xfilter.xcore.xmystery.x3.nr1", "no block"),
    ("xfilter.xcore.xladder.xq7.nr1", "no instance like xq7"),
    ("xfilter.xcore.xladder.x9999.nr1", "no known nets"),
    ("xfilter.xcore.xladder.xr1_3.xinner.nr1", "2 levels inside"),
    ("onoise_garbage", "no device of the testbench"),
    ("", "no device of the testbench"),
])
def test_garbled_names_fail(aliases, source, reason):
    with pytest.raises(trimmed.RunError, match=reason):
        trimmed.noise_part(source, aliases)


# Folding weights
def test_weights_agree_with_folded_rms():
    frequency = numpy.logspace(math.log10(20), 8, 300)
    density = 1e-8 * (1 + 3 * numpy.abs(numpy.sin(numpy.arange(300))))
    weights = measure.folding_weights(frequency, RATE, 20, 20e3)
    assert math.sqrt(weights @ density ** 2) == pytest.approx(measure.folded_rms(frequency, density, RATE, 20, 20e3), rel=1e-9)


def test_weights_cut_at_the_top():
    frequency = numpy.logspace(math.log10(20), 8, 300)
    density = 1e-8 / numpy.sqrt(1 + (frequency / 3e6) ** 2)
    top = 1e7
    kept = frequency < top
    power_at_top = numpy.interp(top, frequency, density ** 2)
    cut_frequency = numpy.append(frequency[kept], top)
    cut_density = numpy.append(density[kept], math.sqrt(power_at_top))
    weights = measure.folding_weights(frequency, RATE, 20, 20e3, top=top)
    assert math.sqrt(weights @ density ** 2) == pytest.approx(
        measure.folded_rms(cut_frequency, cut_density, RATE, 20, 20e3), rel=1e-9)
    assert numpy.all(weights[frequency > frequency[kept][-1] * 1.2] == 0)


def test_weights_of_white_noise_to_a_top():
    frequency = numpy.logspace(math.log10(20), 8, 300)
    weights = measure.folding_weights(frequency, RATE, 20, 20e3, top=1e7)
    assert math.sqrt(weights @ numpy.full(300, 1e-18)) == pytest.approx(
        1e-9 * math.sqrt((1e7 - 20) * (20e3 - 20) / 32e3), rel=0.01)


def test_weights_refuse_a_top_outside_the_analysis():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.folding_weights(numpy.logspace(1, 7, 100), RATE, 20, 20e3, top=1e8)


# Spectra of every source
def write_spectra(path, names, table, points=None):
    points = table.shape[0] if points is None else points
    header = ["Title: * case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def spectra_case(path):
    frequency = numpy.logspace(math.log10(20), 8, 200)
    pair = 20e-9 / numpy.sqrt(1 + (frequency / 1e6) ** 2)
    flicker = 5e-9 * numpy.sqrt(1e3 / frequency)
    switch = 10e-9 / numpy.sqrt(1 + (frequency / 5e6) ** 2)
    device = numpy.sqrt(pair ** 2 + flicker ** 2)
    names = ["frequency", "inoise_spectrum",
             "onoise_n.xfilter.xcore.xamp.xm1.nsg13_hv_pmos",
             "onoise_n.xfilter.xcore.xamp.xm1.nsg13_hv_pmos_flicker",
             "onoise_n.xfilter.xcore.xamp.xm1.nsg13_hv_pmos_flicker",
             "onoise_n.xfilter.xcore.xamp.xm1.nsg13_hv_pmos_idid",
             "onoise_n.xadc.xswitchn.nsg13_hv_nmos_idid",
             "onoise_spectrum"]
    table = numpy.column_stack([frequency, frequency * 0, device, flicker * 0, flicker, pair, switch,
                                numpy.sqrt(device ** 2 + switch ** 2)])
    write_spectra(path / "sources.raw", names, table)
    return frequency, pair, flicker, switch


def test_sources_fold_by_part_and_add_up(tmp_path):
    frequency, pair, flicker, switch = spectra_case(tmp_path)
    total, parts = trimmed.folded_sources(tmp_path, [1e7], {})[1e7]
    weights = measure.folding_weights(frequency, RATE, 20, 20e3, top=1e7)
    print({part: math.sqrt(value) for part, value in parts.items()})
    # the two flicker sources share a name and both count; the device's own line does not
    assert parts["amplifier input pair"] == pytest.approx(weights @ (pair ** 2 + flicker ** 2), rel=1e-9)
    assert parts["ADC switch"] == pytest.approx(weights @ switch ** 2, rel=1e-9)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-9)


def test_sources_that_miss_the_total_fail(tmp_path):
    spectra_case(tmp_path)
    _, names, table = trimmed.read_spectra(tmp_path / "sources.raw")
    table = table.copy()
    table[:, names.index("onoise_spectrum")] *= 1.1
    write_spectra(tmp_path / "sources.raw", names, table)
    with pytest.raises(trimmed.RunError, match="fold to"):
        trimmed.folded_sources(tmp_path, [1e7], {})


def test_truncated_spectra_fail(tmp_path):
    spectra_case(tmp_path)
    data = (tmp_path / "sources.raw").read_bytes()
    (tmp_path / "sources.raw").write_bytes(data[:-800])
    with pytest.raises(trimmed.RunError, match="variables at"):
        trimmed.read_spectra(tmp_path / "sources.raw")


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(trimmed.RunError, match="wrote no spectra"):
        trimmed.read_spectra(tmp_path / "sources.raw")
