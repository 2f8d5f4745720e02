#!/usr/bin/env python3
"""Wiring capacitance of the ladder nodes at a trim code"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NODES = ["N1", "N2", "N3"]
# TRIM lumps the four pins, gates the switches' gate drive (trimq and trimb) on VDDQ
COLUMNS = ["N1", "N2", "N3", "OUT", "IN", "VSS", "VDD", "VDDQ", "TRIM", "gates", "other"]
CODES = [0, 7, 15]


class NetlistError(Exception):
    """An extracted netlist that can't be read."""


def read(path):
    """Wiring capacitors {(net, net): farad} and MOS devices (drain, gate, source, model) of one extracted cell"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file; run the extraction first")
    capacitors, devices, subcircuits = defaultdict(float), [], 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            subcircuits += 1
        elif fields[0][0] in "Cc":
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise NetlistError(f"{path}:{number}: can't read the capacitor {line!r}") from None
            capacitors[tuple(sorted(fields[1:3]))] += value
        elif fields[0][0] in "Xx" and len(fields) > 5 and "_nmos" in fields[5]:
            devices.append(tuple(fields[1:4]) + (fields[5],))
    if subcircuits != 1:
        raise NetlistError(f"{path}: expected one subcircuit, found {subcircuits}")
    return capacitors, devices


def plate_switches(devices):
    """{plate: (bit, net while on, net while off)} from the NMOS of the trim bank's gates and ties"""
    # The series NMOS gates are on trimq (high while the bit is on), the ties and shunts on trimb.
    ends = defaultdict(dict)
    for drain, gate, source, _ in devices:
        found = re.fullmatch(r"(?i)trim([qb])(\d)", gate)
        if not found:
            continue
        state = "on" if found[1].lower() == "q" else "off"
        for plate, other in ((drain, source), (source, drain)):
            if re.fullmatch(r"c\d_\d", plate):
                ends[plate][state] = (int(found[2]), other)
    switches = {}
    for plate, states in ends.items():
        if set(states) != {"on", "off"} or states["on"][0] != states["off"][0]:
            raise NetlistError(f"plate {plate} has no switch for both states of one bit")
        switches[plate] = (states["on"][0], states["on"][1], states["off"][1])
    return switches


def net_at(net, code, switches):
    if net in switches:
        bit, on, off = switches[net]
        return on if code >> bit & 1 else off
    if re.fullmatch(r"(?i)trim\d", net):
        return "TRIM"
    if re.fullmatch(r"(?i)trim[qb]\d", net):
        return "gates"

    # Magic keeps the ports' case and writes inner nets such as VDDQ in lower case.
    column = net.upper()
    return column if column in COLUMNS else "other"


def node_table(capacitors, switches, code):
    """{node: {column: farad}} of N1, N2 and N3 with every plate on its net at the code"""
    table = {node: defaultdict(float) for node in NODES}
    for (first, second), value in capacitors.items():
        first, second = net_at(first, code, switches), net_at(second, code, switches)
        for node, other in ((first, second), (second, first)):
            if node in table and other != node:
                table[node][other] += value
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="extracted ladder and trim bank")
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    arguments = parser.parse_args()

    capacitors, devices = defaultdict(float), []
    for path in arguments.netlists:
        print(f"reading {path}", file=sys.stderr)
        cell_capacitors, cell_devices = read(path)
        for pair, value in cell_capacitors.items():
            capacitors[pair] += value
        devices += cell_devices
    switches = plate_switches(devices)
    print(f"{len(switches)} switched plates found", file=sys.stderr)

    # Print one rst table row per node and code, in fF
    print("  ".join(["code", "node"] + COLUMNS))
    for code in arguments.codes:
        if not 0 <= code <= 15:
            raise NetlistError(f"code {code} lies outside 0 to 15")
        table = node_table(capacitors, switches, code)
        for node in NODES:
            row = [f"{table[node][column] * 1e15:.0f}" if column != node else "" for column in COLUMNS]
            print("  ".join([str(code), node] + row))


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"node_capacitance: {error}")
