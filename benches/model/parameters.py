#!/usr/bin/env python3
"""Awakey model parameters from the block runs, and the read access of a waveform."""

import argparse
import math
import os
import sys

# Fuse bench rule, discharge time and program path, fixed at every corner
FIXED = {
    "discharge_ns": 200.0,
    "program_path_ohm": 126.0,
    "blow_ma": 6.0,
    "blow_ns": 1000.0,
    "ramp_ns": 10.0,
}

FIELD_CASES = [20.0, 2000.0, 3000.0, 5000.0]
MARGIN_CASES = [20.0, 2000.0, 3000.0, 5000.0]
LEAST_SAMPLES = 8


class DataError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log, as lists by name."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if not name or " " in name or not name.replace("_", "").isalnum():
            continue
        try:
            value = float(parts[1].strip())
        except ValueError:
            raise DataError(f"'{name}' is not a number: {line.strip()}")
        found.setdefault(name, []).append(value)
    return found


def one(found, name):
    values = found.get(name)
    if not values:
        raise DataError(f"'{name}' is missing")
    if len(values) != 1:
        raise DataError(f"'{name}' is printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise DataError(f"'{name}' is not finite")
    return values[0]


def trip_ohm(resistances, levels_mv, vref_v):
    """Fuse resistance where the bitline meets VREF, with 1/V taken as linear in R between the bracketing reads."""
    points = sorted(zip(resistances, levels_mv))
    for (r_low, level_low), (r_high, level_high) in zip(points, points[1:]):
        if level_low >= 0.0 > level_high:
            inverse_low = 1.0 / (vref_v + level_low / 1000.0)
            inverse_high = 1.0 / (vref_v + level_high / 1000.0)
            return r_low + (1.0 / vref_v - inverse_low) * (r_high - r_low) / (inverse_high - inverse_low)
    raise DataError("the bitline does not cross VREF between the read cases: "
                    + ", ".join(f"{r:g} ohm {v:+.1f} mV" for r, v in points))


def sample_sigma(values):
    if len(values) < LEAST_SAMPLES:
        raise DataError(f"{len(values)} mismatch samples, at least {LEAST_SAMPLES} needed")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def derive(blocks, cells, mismatch, vdd):
    """Model parameters from the figures of the three block decks."""
    parameters = {}
    for name in ("sae_ns", "done_ns", "done_fall_ns", "wordline_ns", "header_ns"):
        parameters[name] = one(blocks, name)

    # Bitline settling counts from the later of the word line and the header
    later = max(parameters["wordline_ns"], parameters["header_ns"])
    parameters["bitline_ns"] = one(blocks, "bitline_ready_ns") - later
    parameters["latch_ns"] = max(one(blocks, "latch_rise_ns"), one(blocks, "latch_fall_ns"))

    # Trip resistances of the field and margin reads
    vref = one(blocks, "vref_v")
    field = [one(blocks, f"level_field_{int(r)}_mv") for r in FIELD_CASES]
    margin = [one(blocks, f"level_margin_{int(r)}_mv") for r in MARGIN_CASES]
    parameters["field_trip_ohm"] = trip_ohm(FIELD_CASES, field, vref)
    parameters["margin_trip_ohm"] = trip_ohm(MARGIN_CASES, margin, vref)

    # Offsets and the .noise estimate
    for position in range(4):
        parameters[f"systematic{position}_mv"] = one(cells, f"cell{position}_offset_mv")
    samples = mismatch.get("sample_offset_mv", [])
    if any(not math.isfinite(value) for value in samples):
        raise DataError("a mismatch sample is not finite")
    parameters["sigma_mv"] = sample_sigma(samples)
    parameters["noise_mv"] = math.sqrt(2.0) * one(cells, "half_noise_mv")

    parameters["program_v"] = vdd
    parameters.update(FIXED)
    return parameters


def write_parameters(parameters, path, corner):
    with open(path, "w") as handle:
        handle.write(f"# Awakey model parameters at {corner}, from the model bench's block runs\n")
        handle.write("# noise_mv is an estimate from .noise, since ngspice's transient devices are silent\n")
        for name in sorted(parameters):
            handle.write(f"{name} = {parameters[name]:.6g}\n")


def load_columns(path):
    """A wrdata file with a header line of vector names and one time column."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise DataError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossings(time, values, level, direction):
    """Times where values cross level: +1 rising, -1 falling, 0 either."""
    found = []
    for index in range(1, len(values)):
        before = values[index - 1] - level
        after = values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def read_access(columns, vdd, outputs):
    """Slowest read, from RE rising to the later of DONE rising and the last data edge."""
    for name in ["time", "re", "done"] + outputs:
        if name not in columns:
            raise DataError(f"the waveform has no '{name}'")
    time = columns["time"]
    half = vdd / 2
    starts = crossings(time, columns["re"], half, +1)
    ends = crossings(time, columns["re"], half, -1)
    dones = crossings(time, columns["done"], half, +1)
    edges = [crossings(time, columns[name], half, 0) for name in outputs]
    if not starts:
        raise DataError("RE never rises")
    worst = 0.0
    for start in starts:
        later_ends = [t for t in ends if t > start]
        end = later_ends[0] if later_ends else time[-1]
        done = [t for t in dones if start < t <= end]
        if not done:
            raise DataError(f"DONE does not rise in the read at {start * 1e9:.2f} ns")
        latest = done[0]
        for output_edges in edges:
            moved = [t for t in output_edges if start < t <= end]
            if moved:
                latest = max(latest, moved[-1])
        worst = max(worst, latest - start)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("derive", help="write the model's parameter file")
    make.add_argument("blocks")
    make.add_argument("cells")
    make.add_argument("mismatch")
    make.add_argument("output")
    make.add_argument("--vdd", type=float, required=True)
    make.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))
    access = commands.add_parser("access", help="print the slowest read access of a waveform")
    access.add_argument("waveform")
    access.add_argument("--vdd", type=float, required=True)
    error = commands.add_parser("error", help="print the model's access error against the transistors")
    error.add_argument("model_ns", type=float)
    error.add_argument("transistor_ns", type=float)
    args = parser.parse_args(argv)

    try:
        if args.command == "derive":
            found = []
            for path in (args.blocks, args.cells, args.mismatch):
                if not os.path.isfile(path):
                    raise DataError(f"{path} does not exist")
                with open(path) as handle:
                    found.append(figures(handle.read()))
            parameters = derive(*found, args.vdd)
            write_parameters(parameters, args.output, args.corner)
            for name in sorted(parameters):
                print(f"{name} = {parameters[name]:.6g}")
        elif args.command == "access":
            worst = read_access(load_columns(args.waveform), args.vdd, ["dout0", "dout1", "dout2", "dout3"])
            print(f"access_ns = {worst * 1e9:.4f}")
        else:
            if not (args.transistor_ns > 0 and math.isfinite(args.model_ns)):
                raise DataError("access times must be finite and the transistors' positive")
            percent = 100.0 * abs(args.model_ns - args.transistor_ns) / args.transistor_ns
            print(f"access_error_pct = {percent:.3f}")
    except (DataError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
