#!/usr/bin/env python3
"""Offset netlist copy"""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases", "offset")
SCRIPT = os.path.join(ROOT, "benches", "offset", "inject.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import inject  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def lines_of(text, subckt):
    """Logical lines of one subcircuit, lower case, continuation joined."""
    statements, subckts = inject.parse(text)
    return [statement.text.lower() for statement in subckts[subckt].body]


def device(lines, name):
    found = [line for line in lines if line.split()[0] == name.lower()]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0].split()


class FlatGroup(unittest.TestCase):
    def setUp(self):
        self.text = case("group_flat.spice")
        self.patched, self.records = inject.inject(self.text, [("group_flat", "x0"), ("group_flat", "x1")])
        self.lines = lines_of(self.patched, "group_flat")

    def test_moves_the_q_inverter_gates(self):
        # X2 and X5 drive x0_q, X0 and X8 drive x1_q, with drain and source in both orders
        for name, cell in (("X2", "x0"), ("X5", "x0"), ("X0", "x1"), ("X8", "x1")):
            self.assertEqual(device(self.lines, name)[2], f"{cell}_offset_gate", name)

    def test_leaves_every_other_gate(self):
        for name, gate in (("X1", "x0_qb"), ("X3", "x0_q"), ("X4", "x0_qb"), ("X6", "x0_q"), ("X7", "pwsb"),
                           ("X9", "x1_q"), ("X10", "x1_q"), ("X11", "x1_qb"), ("X12", "pwsb")):
            self.assertEqual(device(self.lines, name)[2], gate, name)

    def test_keeps_wire_capacitors_on_qb(self):
        self.assertIn("c0 x0_qb vss 1.2e-16", self.lines)
        self.assertIn("c1 x0_q x0_qb 3.1e-18", self.lines)

    def test_source_polarity(self):
        # the gate sits at V(QB) plus the source value
        self.assertEqual(device(self.lines, "voffset_x0"), ["voffset_x0", "x0_offset_gate", "x0_qb", "dc", "0"])
        self.assertEqual(device(self.lines, "voffset_x1"), ["voffset_x1", "x1_offset_gate", "x1_qb", "dc", "0"])

    def test_records(self):
        self.assertEqual([record["source"] for record in self.records], ["voffset_x0", "voffset_x1"])
        self.assertEqual([record["q"] for record in self.records], ["x0_q", "x1_q"])
        self.assertEqual([record["qb"] for record in self.records], ["x0_qb", "x1_qb"])
        self.assertEqual(self.records[0]["devices"], "X2,X5")

    def test_nothing_else_changes(self):
        before = [line for line in self.text.splitlines() if line.split()[0] not in ("X0", "X2", "X5", "+", "X8")]
        after = self.patched.splitlines()
        for line in before:
            self.assertIn(line, after)
        # two new sources, and X5 on one line instead of two
        self.assertEqual(len(after), len(self.text.splitlines()) + 2 - 1)


class Hierarchy(unittest.TestCase):
    def setUp(self):
        text = ""
        for name in ("awakey_tile", "awakey_group", "awakey_cell"):
            with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
                text += handle.read()
        self.text = text

    def test_tile_path_reaches_the_cell(self):
        patched, records = inject.inject(self.text, [("awakey_tile", f"xg_1_1.x{k}") for k in range(4)])
        self.assertEqual([record["source"] for record in records],
                         [f"xg_1_1.x{k}.voffset" for k in range(4)])
        self.assertEqual(records[3]["q"], "xg_1_1.x3.q")
        self.assertEqual(records[3]["qb"], "xg_1_1.x3.qb")
        lines = lines_of(patched, "awakey_cell")
        self.assertEqual(device(lines, "XMNQ")[2], "offset_gate")
        self.assertEqual(device(lines, "XMPQ")[2], "offset_gate")
        self.assertEqual(device(lines, "XMNQB")[2], "q")
        self.assertEqual(device(lines, "XMTAN2")[2], "qb")
        self.assertEqual(sum(line.startswith("voffset ") for line in lines), 1)

    def test_cell_itself(self):
        patched, records = inject.inject(self.text, [("awakey_cell", "")])
        self.assertEqual(records[0]["source"], "voffset")
        self.assertEqual(records[0]["q"], "q")

    def test_flat_tile_names(self):
        # an extracted tile is flat, so the path becomes a net prefix
        text = case("group_flat.spice").replace("group_flat", "awakey_tile").replace("x0_", "xg_1_1_x0_")
        text = text.replace("vc0", "xg_1_1_vc0")
        patched, records = inject.inject(text, [("awakey_tile", "xg_1_1.x0")])
        self.assertEqual(records[0]["source"], "voffset_xg_1_1_x0")
        self.assertEqual(records[0]["q"], "xg_1_1_x0_q")
        self.assertEqual(device(lines_of(patched, "awakey_tile"), "X2")[2], "xg_1_1_x0_offset_gate")


class Refusals(unittest.TestCase):
    def refuse(self, text, targets, words):
        with self.assertRaises(inject.NetlistError) as caught:
            inject.inject(text, targets)
        self.assertIn(words, str(caught.exception))

    def test_split_finger(self):
        self.refuse(case("split_finger.spice"), [("split_finger", "x0")], "expected one nfet")

    def test_missing_pfet(self):
        self.refuse(case("missing_pfet.spice"), [("missing_pfet", "x0")], "expected one pfet")

    def test_no_ends(self):
        self.refuse(case("no_ends.spice"), [("no_ends", "x0")], "has no .ends")

    def test_unknown_subckt(self):
        self.refuse(case("group_flat.spice"), [("awakey_group", "x0")], "not in the netlist")

    def test_unknown_cell(self):
        self.refuse(case("group_flat.spice"), [("group_flat", "x5")], "has no net x5_q")

    def test_command_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as work:
            output = os.path.join(work, "out.spice")
            run = subprocess.run([sys.executable, SCRIPT, "patch", os.path.join(CASES, "split_finger.spice"), output,
                                  "--cell", "split_finger:x0"], capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("error:", run.stderr)
            self.assertFalse(os.path.exists(output))

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as work:
            run = subprocess.run([sys.executable, SCRIPT, "patch", os.path.join(work, "absent.spice"),
                                  os.path.join(work, "out.spice"), "--cell", "group_flat:x0"],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)


class Templates(unittest.TestCase):
    records = [{"cell": "g:x0", "source": "voffset_x0", "q": "x0_q", "qb": "x0_qb"},
               {"cell": "g:x1", "source": "voffset_x1", "q": "x1_q", "qb": "x1_qb"}]

    def test_repeats_cell_lines(self):
        text = inject.fill("save v(@Q@) v(@QB@)\nalter @SOURCE@ dc = value@K@\nlet n = @CELLS@\n.include @NETLIST@\n",
                           self.records, "xdut", {"NETLIST": "net.spice"})
        self.assertEqual(text.splitlines(), [
            "save v(xdut.x0_q) v(xdut.x0_qb)", "save v(xdut.x1_q) v(xdut.x1_qb)",
            "alter v.xdut.voffset_x0 dc = value0", "alter v.xdut.voffset_x1 dc = value1",
            "let n = 2", ".include net.spice"])

    def test_unfilled_placeholder(self):
        with self.assertRaises(inject.NetlistError):
            inject.fill(".include @NETLIST@\n", self.records, "xdut", {})

    def test_garbled_map(self):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "offset.map")
            with open(path, "w") as handle:
                handle.write("g:x0 source=voffset_x0 q=x0_q\n")
            with self.assertRaises(inject.NetlistError):
                inject.read_map(path)
            with open(path, "w") as handle:
                handle.write("g:x0 source=voffset_x0 q x0_q qb=x0_qb\n")
            with self.assertRaises(inject.NetlistError):
                inject.read_map(path)
            with open(path, "w") as handle:
                handle.write("\n")
            with self.assertRaises(inject.NetlistError):
                inject.read_map(path)


if __name__ == "__main__":
    unittest.main(verbosity=2)
