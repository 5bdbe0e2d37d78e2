#!/usr/bin/env python3
# Tests of the sequencer bench summary

import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "benches" / "sequencer" / "summary.py"


def bench_log(checks, failures, passes=None, fail_lines=None, summary=True):
    passes = checks - failures if passes is None else passes
    fail_lines = failures if fail_lines is None else fail_lines
    lines = ["random_a: first enrollment"]
    lines += [f"PASS random_a: check {index} (detail)" for index in range(passes)]
    lines += [f"FAIL partial: check {index} (detail) at 2000.0 ns" for index in range(fail_lines)]
    if summary:
        lines.append(f"sequencer_bench: {checks} checks, {failures} failures")
    return "\n".join(lines) + "\n"


def reset_log(checks, failures, unknown, passes=None, summary=True):
    passes = checks - failures if passes is None else passes
    lines = ["clock stopped: power-up with unknown flops, ENROLL, DOUT and DONE, RST_N at x"]
    lines += [f"PASS clock stopped: check {index} (outputs 000000000000)" for index in range(passes)]
    lines += [f"FAIL clock running: check {index}, 3 unknown output bits" for index in range(failures)]
    if summary:
        lines.append(f"sequencer_reset: {checks} checks, {failures} failures, {unknown} unknown outputs")
    return "\n".join(lines) + "\n"


def run(bench_text, reset_text, swap=False):
    with tempfile.TemporaryDirectory() as folder:
        bench_path = Path(folder) / "tb_sequencer.log"
        reset_path = Path(folder) / "tb_reset.log"
        if bench_text is not None:
            bench_path.write_text(bench_text)
        if reset_text is not None:
            reset_path.write_text(reset_text)
        paths = [str(reset_path), str(bench_path)] if swap else [str(bench_path), str(reset_path)]
        result = subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
    return result.returncode, figures, result.stdout


results = {"passed": 0, "failed": 0}


def check(name, ok, detail):
    results["passed" if ok else "failed"] += 1
    print(f"{'PASS' if ok else 'FAIL'} {name} ({detail.strip()})")


def expect_figures(name, expected, bench_text, reset_text):
    status, figures, output = run(bench_text, reset_text)
    check(name, status == 0 and figures == expected, f"exit {status}, {figures}")


def expect_error(name, bench_text, reset_text, swap=False):
    status, figures, output = run(bench_text, reset_text, swap)
    check(name, status != 0 and "error:" in output and not figures, output)


# Known answers
expect_figures("clean run", {"failures": "0", "unknown_outputs": "0"}, bench_log(38, 0), reset_log(15, 0, 0))
expect_figures("failures of both benches added", {"failures": "7", "unknown_outputs": "9"},
               bench_log(38, 6), reset_log(15, 1, 9))
expect_figures("failures beyond the printed ones", {"failures": "144", "unknown_outputs": "0"},
               bench_log(38, 144, passes=20, fail_lines=41), reset_log(15, 0, 0))
expect_figures("unknown outputs alone", {"failures": "0", "unknown_outputs": "3"},
               bench_log(38, 0), reset_log(15, 0, 3))

# Garbled or missing logs
expect_error("logs swapped", bench_log(38, 0), reset_log(15, 0, 0), swap=True)
expect_error("bench log missing", None, reset_log(15, 0, 0))
expect_error("reset log missing", bench_log(38, 0), None)
expect_error("bench log empty", "", reset_log(15, 0, 0))
expect_error("bench stopped before its summary", bench_log(38, 0, summary=False), reset_log(15, 0, 0))
expect_error("reset stopped before its summary", bench_log(38, 0), reset_log(15, 0, 0, summary=False))
expect_error("two summaries", bench_log(38, 0) + "sequencer_bench: 38 checks, 0 failures\n", reset_log(15, 0, 0))
expect_error("no checks", bench_log(0, 0), reset_log(15, 0, 0))
expect_error("failures without FAIL lines", bench_log(38, 2, fail_lines=0), reset_log(15, 0, 0))
expect_error("FAIL lines without failures", bench_log(38, 0, fail_lines=2), reset_log(15, 0, 0))
expect_error("more passes than checks", bench_log(38, 0, passes=39), reset_log(15, 0, 0))
expect_error("checks unaccounted", bench_log(38, 0, passes=30), reset_log(15, 0, 0))
expect_error("summary garbled", bench_log(38, 0).replace("0 failures", "no failures"), reset_log(15, 0, 0))

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
