#!/usr/bin/env python3
"""Awakey macro bench figures: read access time over every read of the run."""
import argparse
import math
import os
import sys


class DataError(Exception):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise DataError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise DataError(f"{path}: no header line of vector names")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number in {line.strip()!r}")
            for name, value in zip(header, values):
                columns[name].append(value)
    if not columns[header[0]]:
        raise DataError(f"{path}: no samples")
    return columns


def column(data, name):
    for key in data:
        if key.lower() == name.lower():
            return data[key]
    raise DataError(f"no vector {name} in the data (have {', '.join(data)})")


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1), falling (-1) or either (0), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            span = values[index] - values[index - 1]
            fraction = (level - values[index - 1]) / span
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def read_access(data, vdd, outputs):
    """Slowest time from RE rising to DONE and to the last data edge, over every read."""
    time = column(data, "time")
    half = vdd / 2
    re_rise = crossings(time, column(data, "re"), half, +1)
    re_fall = crossings(time, column(data, "re"), half, -1)
    done_rise = crossings(time, column(data, "done"), half, +1)
    edges = [crossings(time, column(data, name), half, 0) for name in outputs]
    if not re_rise:
        raise DataError("no read: RE never rises")
    worst, missing = 0.0, 0
    for start in re_rise:
        ends = [t for t in re_fall if t > start]
        end = ends[0] if ends else time[-1]
        dones = [t for t in done_rise if start < t <= end]
        if not dones:
            missing += 1
            latest = end
        else:
            latest = dones[0]
        for output_edges in edges:
            moved = [t for t in output_edges if start < t <= end]
            if moved:
                latest = max(latest, moved[-1])
        worst = max(worst, latest - start)
    return worst, len(re_rise), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=None,
                        help="wrdata file of the macro bench (default: macro.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    vdd = args.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("error: no supply given and SIGNOFF_VDD not set", file=sys.stderr)
            return 2
        vdd = float(os.environ["SIGNOFF_VDD"])
    path = args.data
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("error: no data file given and SIGNOFF_DIR not set", file=sys.stderr)
            return 2
        path = os.path.join(os.environ["SIGNOFF_DIR"], "macro.dat")
    try:
        data = load(path)
        print(f"reading {path}", file=sys.stderr)
        worst, reads, missing = read_access(data, vdd, ["dout0", "dout1", "dout2", "dout3"])
        if column(data, "finished")[-1] <= vdd / 2:
            raise DataError("the bench tester did not finish")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(worst):
        print("error: access time not finite", file=sys.stderr)
        return 1
    print(f"reads = {reads}")
    print(f"reads_without_done = {missing}")
    print(f"read_access_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
