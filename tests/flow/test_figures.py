#!/usr/bin/env python3
# Tests of the flow figures script

import json
import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "figures.py"


def path_block(group, path_type, corner, slack, status=None):
    if status is None:
        status = "VIOLATED" if slack < 0 else "MET"
    return (
        "Startpoint: state[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
        "Endpoint: state[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
        f"Path Group: {group}\n"
        f"Path Type: {path_type}\n"
        f"Corner: {corner}\n"
        "\n"
        "    Delay      Time   Description\n"
        "-------------------------------------------------------------\n"
        "   0.0000    0.0000   clock clk (rise edge)\n"
        "             0.6058   data required time\n"
        "-------------------------------------------------------------\n"
        f"{slack:19.4f}   slack ({status})\n"
        "\n\n"
    )


def report(path_type, corner, slacks):
    return "".join(path_block(group, path_type, corner, slack) for group, slack in slacks)


SUMMARY = (
    "flow: timing at the slow corner\n"
    "flow cells 1075\n"
    "flow cell_area_um2 9694.30\n"
    "flow die_area_um2 23011.52\n"
)

# Slack of each group, at each check and corner
NORMAL = {
    ("slow", "setup"): [("clk", 58.4407), ("asynchronous", 76.5544)],
    ("fast", "setup"): [("clk", 80.1000), ("asynchronous", 90.2000)],
    ("slow", "hold"): [("clk", 0.5123), ("asynchronous", 0.9000)],
    ("fast", "hold"): [("asynchronous", 0.2789), ("clk", 0.1689)],
}


class Case:
    def __init__(self, folder, slacks=NORMAL, summary=SUMMARY, route={"detailedroute__route__drc_errors": 0}):
        self.folder = Path(folder)
        for (corner, check), groups in slacks.items():
            path_type = "max" if check == "setup" else "min"
            (self.folder / f"{corner}_{check}.rpt").write_text(report(path_type, corner, groups))
        (self.folder / "report.log").write_text(summary)
        route_text = route if isinstance(route, str) else json.dumps(route)
        (self.folder / "5_2_route.json").write_text(route_text)

    def run(self):
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(self.folder), str(self.folder / "report.log"),
             str(self.folder / "5_2_route.json")],
            capture_output=True, text=True)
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


def expect_figures(name, expected, **case_options):
    with tempfile.TemporaryDirectory() as folder:
        status, figures, output = Case(folder, **case_options).run()
    wrong = {key: figures.get(key) for key, value in expected.items() if figures.get(key) != value}
    check(name, status == 0 and not wrong, f"exit {status}, wrong {wrong}" if wrong or status else "all figures")


def expect_error(name, prepare=None, **case_options):
    with tempfile.TemporaryDirectory() as folder:
        case = Case(folder, **case_options)
        if prepare:
            prepare(Path(folder))
        status, figures, output = case.run()
    check(name, status != 0 and "error:" in output and not figures, output)


def altered(changes):
    slacks = dict(NORMAL)
    slacks.update(changes)
    return slacks


# Known answer
expect_figures("known answer", {
    "setup_slack_slow_ns": "58.4407", "setup_slack_fast_ns": "80.1000",
    "hold_slack_slow_ns": "0.5123", "hold_slack_fast_ns": "0.1689",
    "setup_slack_ns": "58.4407", "hold_slack_ns": "0.1689",
    "route_violations": "0", "cells": "1075", "cell_area_um2": "9694.3", "die_area_um2": "23011.5",
})

# Worst corner picked in both orders
expect_figures("setup worst at the fast corner", {"setup_slack_ns": "41.2500", "setup_slack_slow_ns": "58.4407"},
               slacks=altered({("fast", "setup"): [("clk", 41.25)]}))
expect_figures("hold worst at the slow corner", {"hold_slack_ns": "0.0420", "hold_slack_fast_ns": "0.1689"},
               slacks=altered({("slow", "hold"): [("clk", 0.0420), ("asynchronous", 0.9)]}))

# Worst group picked in both orders
expect_figures("worst group first", {"setup_slack_slow_ns": "12.0000"},
               slacks=altered({("slow", "setup"): [("clk", 12.0), ("asynchronous", 24.0)]}))
expect_figures("worst group last", {"setup_slack_slow_ns": "12.0000"},
               slacks=altered({("slow", "setup"): [("asynchronous", 24.0), ("clk", 12.0)]}))

# Negative slack keeps its sign
expect_figures("violated hold", {"hold_slack_ns": "-0.0123", "hold_slack_fast_ns": "-0.0123"},
               slacks=altered({("fast", "hold"): [("clk", -0.0123), ("asynchronous", 0.2)]}))
expect_figures("route violations counted", {"route_violations": "7"},
               route={"detailedroute__route__drc_errors": 7})

# Garbled or missing input
expect_error("missing corner report", prepare=lambda folder: (folder / "fast_hold.rpt").unlink())
expect_error("empty report", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(""))
expect_error("no paths found", prepare=lambda folder: (folder / "slow_hold.rpt").write_text("No paths found.\n"))
expect_error("negative slack marked met", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(
    path_block("clk", "max", "slow", -1.5, "MET")))
expect_error("positive slack marked violated", prepare=lambda folder: (folder / "fast_hold.rpt").write_text(
    path_block("clk", "min", "fast", 0.3, "VIOLATED")))
expect_error("unreadable slack", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(
    path_block("clk", "max", "slow", 1.0).replace("1.0000", "1.0.00")))
expect_error("slack not finite", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(
    path_block("clk", "max", "slow", 1.0).replace("1.0000", "nan")))
expect_error("path without slack", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(
    report("max", "slow", [("clk", 3.0)]) + "Path Type: max\nCorner: slow\n"))
expect_error("corners swapped", prepare=lambda folder: (folder / "slow_setup.rpt").write_text(
    report("max", "fast", [("clk", 3.0)])))
expect_error("hold report in the setup file", prepare=lambda folder: (folder / "fast_setup.rpt").write_text(
    report("min", "fast", [("clk", 3.0)])))
expect_error("route figure missing", route={"detailedroute__route__wirelength": 1000})
expect_error("route figure a string", route={"detailedroute__route__drc_errors": "0"})
expect_error("route figure negative", route={"detailedroute__route__drc_errors": -1})
expect_error("route metrics garbled", route="{\"detailedroute__route__drc_errors\": ")
expect_error("route metrics missing", prepare=lambda folder: (folder / "5_2_route.json").unlink())
expect_error("cell area missing", summary="flow cells 1075\nflow die_area_um2 23011.52\n")
expect_error("cell count twice", summary=SUMMARY + "flow cells 1076\n")
expect_error("cell count garbled", summary=SUMMARY.replace("flow cells 1075", "flow cells many"))
expect_error("no cells", summary=SUMMARY.replace("flow cells 1075", "flow cells 0"))
expect_error("summary missing", prepare=lambda folder: (folder / "report.log").unlink())

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
