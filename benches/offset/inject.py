#!/usr/bin/env python3
"""Gate-series offset sources in a copy of a cell netlist."""

import argparse
import re
import sys

NFET = re.compile(r"nfet", re.IGNORECASE)
PFET = re.compile(r"pfet", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Statement:
    """One logical SPICE line, with the physical lines that it came from."""

    def __init__(self, lines):
        self.lines = lines
        self.replacement = None

    @property
    def text(self):
        joined = self.lines[0].rstrip("\n")
        for line in self.lines[1:]:
            joined += " " + line.rstrip("\n")[1:]
        return strip_comment(joined)

    def render(self):
        if self.replacement is None:
            return "".join(self.lines)
        return "".join(line + "\n" for line in self.replacement)


class Subckt:
    def __init__(self, name, ports, start):
        self.name = name
        self.ports = ports
        self.start = start
        self.body = []


def strip_comment(text):
    for marker in (" $", "\t$", " ;", "\t;"):
        position = text.find(marker)
        if position >= 0:
            text = text[:position]
    return text.strip()


def parse(text):
    """Statements of a netlist, and its subcircuits by lower-case name."""
    statements = []
    for line in text.splitlines(keepends=True):
        stripped = line.strip()
        if stripped.startswith("+") and statements and not statements[-1].lines[0].lstrip().startswith("*"):
            statements[-1].lines.append(line if line.endswith("\n") else line + "\n")
        else:
            statements.append(Statement([line if line.endswith("\n") else line + "\n"]))

    subckts = {}
    current = None
    for index, statement in enumerate(statements):
        words = statement.text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current.name} holds a nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"a .subckt line names no subcircuit: {statement.text}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subckt(words[1].lower(), ports, index)
            if current.name in subckts:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
            subckts[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            current.body.append(statement)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return statements, subckts


def terminals(statement):
    """Name, nodes and model of an instance or MOSFET line, or None for anything else."""
    words = statement.text.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise NetlistError(f"instance line too short: {statement.text}")
    return plain[0], [node.lower() for node in plain[1:-1]], plain[-1].lower()


def resolve(subckts, top, path):
    """Walk a dotted instance path down the hierarchy as far as it goes."""
    if top not in subckts:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    subckt = subckts[top]
    parts = [part.lower() for part in path.split(".") if part]
    walked = []
    while parts:
        child = None
        for statement in subckt.body:
            found = terminals(statement)
            if found and found[0].lower() == parts[0] and found[2] in subckts:
                child = subckts[found[2]]
                break
        if child is None:
            break
        walked.append(parts.pop(0))
        subckt = child
    return subckt, walked, "_".join(parts)


def nets_of(subckt):
    nets = set(subckt.ports)
    for statement in subckt.body:
        words = statement.text.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        plain = [word.lower() for word in words if "=" not in word]
        nets.update(plain[1:])
    return nets


def pair_devices(subckt, q, qb):
    """The nfet and pfet of the inverter that drives q from qb."""
    found = {"nfet": [], "pfet": []}
    for statement in subckt.body:
        device = terminals(statement)
        if device is None:
            continue
        name, nodes, model = device
        if len(nodes) != 4 or nodes[1] != qb or q not in (nodes[0], nodes[2]):
            continue
        if NFET.search(model):
            found["nfet"].append(statement)
        elif PFET.search(model):
            found["pfet"].append(statement)
        else:
            raise NetlistError(f"{subckt.name}: {name} has gate {qb} and channel on {q}, but model {model} is no fet")
    for kind, statements in found.items():
        if len(statements) != 1:
            names = ", ".join(terminals(statement)[0] for statement in statements) or "none"
            raise NetlistError(f"{subckt.name}: expected one {kind} with gate {qb} and drain or source {q}, found {len(statements)} ({names})")
    return found["nfet"][0], found["pfet"][0]


def move_gate(statement, gate):
    """The statement's text with its second node replaced by gate, on one line."""
    words = statement.text.split()
    words[2] = gate
    return " ".join(words)


def inject(text, targets):
    """Patch every target (subckt, path) and return the new text and one record a target."""
    statements, subckts = parse(text)
    added = {}
    records = []
    for top, path in targets:
        subckt, walked, prefix = resolve(subckts, top.lower(), path)
        q = f"{prefix}_q" if prefix else "q"
        qb = f"{prefix}_qb" if prefix else "qb"
        source = f"voffset_{prefix}" if prefix else "voffset"
        gate = f"{prefix}_offset_gate" if prefix else "offset_gate"
        key = (subckt.name, prefix)
        if key not in added:
            nets = nets_of(subckt)
            for net in (q, qb):
                if net not in nets:
                    raise NetlistError(f"{subckt.name} has no net {net} (cell {top}:{path})")
            if gate in nets:
                raise NetlistError(f"{subckt.name} already has a net {gate}")
            nfet, pfet = pair_devices(subckt, q, qb)
            nfet.replacement = [move_gate(nfet, gate)]
            pfet.replacement = [move_gate(pfet, gate), f"{source} {gate} {qb} dc 0"]
            added[key] = (terminals(nfet)[0], terminals(pfet)[0])
        inner = ".".join(walked)
        scope = f"{inner}." if inner else ""
        records.append({
            "cell": f"{top}:{path}",
            "source": f"{scope}{source}",
            "q": f"{scope}{q}",
            "qb": f"{scope}{qb}",
            "devices": ",".join(added[key]),
        })
    return "".join(statement.render() for statement in statements), records


def parse_target(value):
    if ":" not in value:
        raise argparse.ArgumentTypeError(f"'{value}' is not SUBCKT:PATH")
    top, path = value.split(":", 1)
    if not top or not re.fullmatch(r"[\w.]*", path):
        raise argparse.ArgumentTypeError(f"'{value}' is not SUBCKT:PATH")
    return top, path


def read_map(path):
    """Records of a map file written by patch."""
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            record = {"cell": words[0]}
            for word in words[1:]:
                if "=" not in word:
                    raise NetlistError(f"{path} line {number} is garbled: {line.strip()}")
                name, value = word.split("=", 1)
                record[name] = value
            for name in ("source", "q", "qb"):
                if not record.get(name):
                    raise NetlistError(f"{path} line {number} has no {name}")
            records.append(record)
    if not records:
        raise NetlistError(f"{path} lists no cell")
    return records


def fill(template, records, instance, values):
    """Expand a deck template: a line that names a cell field is repeated once a cell."""
    values = dict(values, CELLS=str(len(records)))
    output = []
    for number, line in enumerate(template.splitlines(), start=1):
        copies = [line]
        if any(marker in line for marker in ("@K@", "@SOURCE@", "@Q@", "@QB@")):
            copies = []
            for index, record in enumerate(records):
                copies.append(line.replace("@K@", str(index))
                              .replace("@SOURCE@", f"v.{instance}.{record['source']}")
                              .replace("@QB@", f"{instance}.{record['qb']}")
                              .replace("@Q@", f"{instance}.{record['q']}"))
        for copy in copies:
            for name, value in values.items():
                copy = copy.replace(f"@{name}@", value)
            left = re.search(r"@[A-Z_]+@", copy)
            if left:
                raise NetlistError(f"template line {number} leaves {left.group(0)} unfilled")
            output.append(copy)
    return "\n".join(output) + "\n"


def patch_command(args):
    with open(args.netlist) as handle:
        text = handle.read()
    patched, records = inject(text, args.cells)

    with open(args.output, "w") as handle:
        handle.write(f"* generated by benches/offset/inject.py from {args.netlist}: a DC source in series with\n")
        handle.write("* the gate of the inverter that drives Q in each listed cell, every other line as given\n")
        handle.write(patched)
    lines = [f"{record['cell']} source={record['source']} q={record['q']} qb={record['qb']} devices={record['devices']}"
             for record in records]
    if args.map:
        with open(args.map, "w") as handle:
            handle.write("".join(line + "\n" for line in lines))
    for line in lines:
        print(f"injected {line}")


def deck_command(args):
    values = {}
    for item in args.set:
        if "=" not in item:
            raise NetlistError(f"--set {item} is not NAME=VALUE")
        name, value = item.split("=", 1)
        values[name] = value
    records = read_map(args.map)
    with open(args.template) as handle:
        template = handle.read()
    with open(args.output, "w") as handle:
        handle.write(fill(template, records, args.instance.lower(), values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    patch = commands.add_parser("patch", help="copy a netlist with the offset sources in")
    patch.add_argument("netlist")
    patch.add_argument("output")
    patch.add_argument("--cell", dest="cells", type=parse_target, action="append", required=True,
                       help="SUBCKT:PATH, the cell's instance path inside SUBCKT (empty for the cell itself)")
    patch.add_argument("--map", help="write one line a cell: source, q and qb relative to an instance of SUBCKT")
    deck = commands.add_parser("deck", help="fill a deck template for the cells of a map")
    deck.add_argument("template")
    deck.add_argument("map")
    deck.add_argument("output")
    deck.add_argument("--instance", required=True, help="the instance of SUBCKT in the deck")
    deck.add_argument("--set", action="append", default=[], help="NAME=VALUE for @NAME@")
    args = parser.parse_args(argv)

    try:
        if args.command == "patch":
            patch_command(args)
        else:
            deck_command(args)
    except (NetlistError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
