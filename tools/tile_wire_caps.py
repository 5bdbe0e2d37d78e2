#!/usr/bin/env python3
"""Wire capacitance of the array's lines for one row or one group, from the extracted tile.

    tile_wire_caps.py TILE.spice

TILE is Magic's flat extraction of the 3 x 3 tile (`signoff extract signoff/awakey_tile.toml
awakey_tile`). A net's capacitance is the sum of every capacitor on it, to ground and to its
neighbours alike. The middle group's column wires cross three rows and the middle row's WL and
PWSB cross three groups, so each total is divided by three. The middle group's HT strap and its
largest FB are one group's own. The largest of the middle group's four bitlines, IN_LOW lines
and FB nodes is reported. Prints one line a kind, in fF:

    BL = 12.345 (BL6)
"""

import re
import sys

ROWS = 3
GROUPS = 3
MIDDLE_COLUMNS = range(4, 8)
MIDDLE_ROW = 1
CAPACITOR = re.compile(r"^[Cc]\S*$")
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "": 1.0}


class NetlistError(Exception):
    pass


def farads(text, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)[fF]?", text)
    if not match:
        raise NetlistError(f"unreadable capacitance '{text}' in: {line}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise NetlistError(f"unreadable capacitance '{text}' in: {line}") from None


def net_capacitance(text):
    """Total capacitance a net, in farads, over every capacitor line of the netlist."""
    totals = {}
    subcircuits = 0
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            subcircuits += 1
            continue
        if not CAPACITOR.match(fields[0]):
            continue
        if len(fields) != 4:
            raise NetlistError(f"capacitor without exactly two nets and a value: {line}")
        value = farads(fields[3], line)
        if value < 0:
            raise NetlistError(f"negative capacitance: {line}")
        for net in fields[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + value
    if subcircuits != 1:
        raise NetlistError(f"expected one subcircuit, found {subcircuits}")
    return totals


def line_loads(totals):
    """Per row (BL, IN_LOW), per group (WL, PWSB) and group node (HT, FB) capacitance in fF, with its net."""
    def need(net):
        if net not in totals:
            raise NetlistError(f"net {net} has no capacitance in the netlist")
        return totals[net] * 1e15

    loads = {}
    for kind in ("BL", "IN_LOW"):
        worst = max((f"{kind}{column}" for column in MIDDLE_COLUMNS), key=need)
        loads[kind] = (need(worst) / ROWS, worst)
    for kind in ("WL", "PWSB"):
        net = f"{kind}{MIDDLE_ROW}"
        loads[kind] = (need(net) / GROUPS, net)
    loads["HT"] = (need(f"HT_{MIDDLE_ROW}_1"), f"HT_{MIDDLE_ROW}_1")
    worst = max((f"FB_{MIDDLE_ROW}_1_{cell}" for cell in range(4)), key=need)
    loads["FB"] = (need(worst), worst)
    return loads


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        loads = line_loads(net_capacitance(text))
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for kind, (value, net) in loads.items():
        print(f"{kind} = {value:.3f} ({net})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
