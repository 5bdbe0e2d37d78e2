#!/usr/bin/env python3
# Sequencer bench figures

import re
import sys

BENCH_SUMMARY = re.compile(r"^sequencer_bench: (\d+) checks, (\d+) failures$")
RESET_SUMMARY = re.compile(r"^sequencer_reset: (\d+) checks, (\d+) failures, (\d+) unknown outputs$")


class LogError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as log:
            return log.read().splitlines()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}")


# Take the one summary line and hold it against the PASS and FAIL lines above it
def summary(path, pattern):
    lines = read_lines(path)
    found = [pattern.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogError(f"{path} has {len(found)} summary lines, expected 1")
    numbers = [int(group) for group in found[0].groups()]
    checks, failures = numbers[0], numbers[1]
    passed = sum(line.startswith("PASS ") for line in lines)
    failed = sum(line.startswith("FAIL ") for line in lines)
    if checks == 0:
        raise LogError(f"{path} ran no checks")
    if passed > checks:
        raise LogError(f"{path} has {passed} PASS lines for {checks} checks")
    if (failed > 0) != (failures > 0):
        raise LogError(f"{path} has {failed} FAIL lines and {failures} failures")
    if passed + failures < checks:
        raise LogError(f"{path} accounts for {passed + failures} of {checks} checks")
    return numbers


def main(arguments):
    if len(arguments) != 2:
        print("usage: summary.py BENCH_LOG RESET_LOG")
        return 2
    try:
        bench = summary(arguments[0], BENCH_SUMMARY)
        reset = summary(arguments[1], RESET_SUMMARY)
    except LogError as error:
        print(f"error: {error}")
        return 1

    print(f"failures = {bench[1] + reset[1]}")
    print(f"unknown_outputs = {reset[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
