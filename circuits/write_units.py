#!/usr/bin/env python3
"""Unit-cell netlists of the divider, ladder and trim bank"""

import sys
from pathlib import Path

# Units
CAP_SIDE = "40.83u"          # cap_cmim, 2.507 pF at tt
LADDER_UNIT = "w=1u l=33.17u"  # rppd, 8.592 kOhm at tt, its length set to centre the trim
DIVIDER_UNIT = "w=2u l=5.07u"  # rppd, 689.7 Ohm at tt

# Ladder: R1 = 10, R2 = R3 = 18 units; fixed C1, C2, C3 = 96, 48, 24 units
RESISTORS = (("R1", "IN", "N1", 10), ("R2", "N1", "N2", 18), ("R3", "N2", "N3", 18))
FIXED_CAPS = (("C1", "N1", "VSS", 96), ("C2", "N2", "OUT", 48), ("C3", "N3", "VSS", 24))

# Trim: per bit, C3 gets 2^bit units, C2 twice and C1 four times that
BITS = 4

# The bank runs from VDDQ, VDD through RQ with CQ to VSS, pole near 1 kHz. It draws only leakage,
# so RQ can be large, and CQ is gate oxide (4.4 fF/um2 in inversion) because MIM area is short.
QUIET_UNIT = "w=0.5u l=48u"   # rppd, about 25 kOhm at tt
QUIET_UNITS = 80              # RQ about 2.0 MOhm
# One finger a gate, because the extraction gives every finger its own transistor, and 230 fingers
# had nearly doubled the transistor count of the filter and slowed a THD run from 66 s to 97 s.
# 18 um keeps every point of the diffusion within 20 um of its row's substrate tie (LU.b).
QUIET_CAP_W, QUIET_CAP_L = 18.0, 20.0   # sg13_hv_nmos, 1.58 pF at 3.3 V
QUIET_CAPS = 52                         # CQ about 82 pF
# A PMOS from VDDQ to VDD with its gate on VDD conducts only once VDDQ lies a threshold above VDD, so
# VDDQ follows VDD down when the supply falls. It also bounds VDDQ in Newton's iterations. Without it
# the operating point failed at tt and -20 C at code 7, and at single codes of mismatch samples at
# ff_hot, even with the simulator's 1 TOhm shunts.
CLAMP_W = 1.0

# Switch per C3 unit; every group scales it with its unit count so Ron C stays equal, and the
# smallest groups keep SWITCH_MIN_W.
# A switch's gate-to-channel charge follows the ladder node's voltage, so the series gates are a
# nonlinear capacitance on N1 to N3. At 1 um NMOS and 2 um PMOS they set THD at ss_cold and code 15
# (-73.6 dBc on the schematic). At 0.25 um each it reads -85.6 dBc, with Ron C near 0.1 us against the
# ladder's 20 us. At 0.125 um it reads worse again, as the channel resistance starts to bend.
NMOS_W, PMOS_W, SWITCH_L = 0.25, 0.25, 0.45
SWITCH_MIN_W = 0.5

# An off C1 or C3 plate would float on leakage alone, so a small NMOS ties it to VSS
TIE_W = 1.0
DIFFUSION = 0.6

HEADER = "* {title}\n* Written by circuits/write_units.py; edit that script, not this file.\n"


def mos(name, drain, gate, source, bulk, model, width, length=SWITCH_L, fingers=None):
    fingers = fingers or max(1, round(width / 4.0))
    finger = width / fingers
    # fingers + 1 diffusion strips, shared between source and drain
    strips = (fingers + 1) / 2
    area = strips * finger * DIFFUSION
    perimeter = strips * 2 * (finger + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng={fingers} "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def gate(name, a, b, on, off, units, scale):
    """Transmission gate between a and b, on while net `on` is high, its n-well on VDDQ."""
    widths = (max(SWITCH_MIN_W, width * units * scale) for width in (NMOS_W, PMOS_W))
    return [mos(f"{name}n", a, on, b, "VSS", "sg13_hv_nmos", next(widths)),
            mos(f"{name}p", a, off, b, "VDDQ", "sg13_hv_pmos", next(widths))]


def inverter(name, output, input, supply):
    return [mos(f"{name}n", output, input, "VSS", "VSS", "sg13_hv_nmos", 1.0),
            mos(f"{name}p", output, input, supply, supply, "sg13_hv_pmos", 2.0)]


def units(prefix, top, bottom, count):
    return [f"X{prefix}_{index} {top} {bottom} cap_cmim w={CAP_SIDE} l={CAP_SIDE}" for index in range(count)]


def ladder():
    lines = [HEADER.format(title="Tapered RC ladder"), ".subckt aaf_ladder IN N1 N2 N3 OUT VSS", ""]
    for name, first, last, count in RESISTORS:
        lines.append(f"* {name}, {count} units in series")
        nodes = [first] + [f"{name.lower()}_{index}" for index in range(1, count)] + [last]
        lines += [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} VSS rppd {LADDER_UNIT} b=0" for index in range(count)]
        lines.append("")
    for name, top, bottom, count in FIXED_CAPS:
        lines.append(f"* {name} fixed part, {count} units, bottom plate on {bottom}")
        lines += units(name, top, bottom, count)
        lines.append("")
    lines += [".ends", ""]
    return "\n".join(lines)


def trim():
    lines = [HEADER.format(title="Capacitor trim bank"), ".subckt aaf_trim N1 N2 N3 OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS", ""]
    lines.append(f"* quiet supply: RQ, {QUIET_UNITS} units in series from VDD")
    nodes = ["VDD"] + [f"rq_{index}" for index in range(1, QUIET_UNITS)] + ["VDDQ"]
    lines += [f"XRQ_{index} {nodes[index]} {nodes[index + 1]} VSS rppd {QUIET_UNIT} b=0" for index in range(QUIET_UNITS)]
    lines.append("")
    lines.append(f"* quiet supply: CQ, {QUIET_CAPS} NMOS gates on VDDQ")
    lines += [mos(f"CQ_{index}", "VSS", "VDDQ", "VSS", "VSS", "sg13_hv_nmos", QUIET_CAP_W, QUIET_CAP_L, fingers=1)
              for index in range(QUIET_CAPS)]
    lines.append("")
    lines.append("* quiet supply: clamp to VDD")
    lines.append(mos("DQ", "VDD", "VDD", "VDDQ", "VDDQ", "sg13_hv_pmos", CLAMP_W))
    lines.append("")

    for bit in range(BITS):
        on, off, count = f"trimq{bit}", f"trimb{bit}", 2 ** bit
        # The pin reaches only the input inverter's gates, so its ripple stays off the switch gates
        lines += [f"* bit {bit}: input inverter and gate driver on VDDQ"]
        lines += inverter(f"inv{bit}", off, f"TRIM{bit}", "VDDQ")
        lines += inverter(f"drv{bit}", on, off, "VDDQ")
        lines.append("")

        lines.append(f"* bit {bit}: C1 group, {4 * count} units, gate on the N1 side, plate tied to VSS while off")
        lines += gate(f"s1_{bit}", "N1", f"c1_{bit}", on, off, count, 4)
        lines.append(mos(f"t1_{bit}", f"c1_{bit}", off, "VSS", "VSS", "sg13_hv_nmos", TIE_W))
        lines += units(f"C1_{bit}", f"c1_{bit}", "VSS", 4 * count)
        lines.append("")

        lines.append(f"* bit {bit}: C2 group, {2 * count} units on OUT, series gate to N2, shunt to OUT while off")
        lines += gate(f"s2_{bit}", "N2", f"c2_{bit}", on, off, count, 2)
        lines += gate(f"h2_{bit}", f"c2_{bit}", "OUT", off, on, count, 1)
        lines += units(f"C2_{bit}", f"c2_{bit}", "OUT", 2 * count)
        lines.append("")

        lines.append(f"* bit {bit}: C3 group, {count} unit{'s' * (count > 1)}, gate on the N3 side, plate tied to VSS while off")
        lines += gate(f"s3_{bit}", "N3", f"c3_{bit}", on, off, count, 1)
        lines.append(mos(f"t3_{bit}", f"c3_{bit}", off, "VSS", "VSS", "sg13_hv_nmos", TIE_W))
        lines += units(f"C3_{bit}", f"c3_{bit}", "VSS", count)
        lines.append("")
    lines += [".ends", ""]
    return "\n".join(lines)


def divider():
    lines = [HEADER.format(title="Gain divider"), ".subckt aaf_divider OUT INN VMB VSS", ""]
    # beta = 1 + 14/29 = 1.48276 from 43 equal units, interleaved when drawn
    lines.append("* RF, 14 units from OUT to INN")
    nodes = ["OUT"] + [f"rf_{index}" for index in range(1, 14)] + ["INN"]
    lines += [f"XRF_{index} {nodes[index]} {nodes[index + 1]} VSS rppd {DIVIDER_UNIT} b=0" for index in range(14)]
    lines.append("")
    lines.append("* RG, 29 units from INN to VMB")
    nodes = ["INN"] + [f"rg_{index}" for index in range(1, 29)] + ["VMB"]
    lines += [f"XRG_{index} {nodes[index]} {nodes[index + 1]} VSS rppd {DIVIDER_UNIT} b=0" for index in range(29)]
    lines += [".ends", ""]
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, text in (("aaf_ladder", ladder()), ("aaf_trim", trim()), ("aaf_divider", divider())):
        path = folder / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
