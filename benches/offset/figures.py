#!/usr/bin/env python3
"""Offset figures from the bisection log."""

import math
import re
import sys

CELLS = 4
BRACKET_MV = 500.0
STEP_MV = 0.01
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise LogError(f"'{name}' is not a number: {line.strip()}")
        if not math.isfinite(number):
            raise LogError(f"'{name}' is not finite: {line.strip()}")
        found.setdefault(name, []).append(number)
    return found


def one(found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise LogError(f"'{name}' is printed {len(values)} times, not once")
    return values[0]


def figures(text):
    """Signed offset of each cell, and the PWSB fall time, checked against each other."""
    found = read(text)
    if one(found, "offset_failures") != 0:
        raise LogError("the bisection counted failures")
    fall = one(found, "pwsb_fall_ns")
    if not fall > 0:
        raise LogError(f"PWSB fall time {fall} ns is not positive")
    signed = [one(found, f"cell{index}_mv") for index in range(CELLS)]
    for index, value in enumerate(signed):
        if abs(value) > BRACKET_MV - STEP_MV:
            raise LogError(f"cell {index} flips at {value} mV, on the bracket's edge")
    sizes = found.get("offset_mv", [])
    if len(sizes) != CELLS:
        raise LogError(f"'offset_mv' is printed {len(sizes)} times, not {CELLS}")
    for index, (value, size) in enumerate(zip(signed, sizes)):
        if abs(abs(value) - size) > 1e-9 * max(1.0, size):
            raise LogError(f"cell {index}: offset_mv {size} is not the magnitude of {value}")
    return fall, signed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: figures.py LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            fall, signed = figures(handle.read())
    except (LogError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"pwsb_fall_ns = {fall:.4f}")
    for index, value in enumerate(signed):
        print(f"cell{index}_mv = {value:.5f}")
    for value in signed:
        print(f"offset_mv = {abs(value):.5f}")
    worst = max(range(CELLS), key=lambda index: abs(signed[index]))
    print(f"worst cell {worst}: {signed[worst]:+.5f} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
