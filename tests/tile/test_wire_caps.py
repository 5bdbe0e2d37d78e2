"""Known answers and broken inputs for tools/tile_wire_caps.py."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TOOL = os.path.join(ROOT, "tools", "tile_wire_caps.py")
CASES = os.path.join(ROOT, "tests", "cases", "tile")


def run(case):
    result = subprocess.run([sys.executable, TOOL, os.path.join(CASES, case)], capture_output=True, text=True)
    loads = {}
    for line in result.stdout.splitlines():
        name, rest = line.split(" = ")
        value, net = rest.split()
        loads[name] = (float(value), net.strip("()"))
    return result.returncode, loads


class KnownAnswers(unittest.TestCase):
    def test_worst_bitline_per_row(self):
        code, loads = run("caps.spice")
        self.assertEqual(code, 0)
        # BL4: 3 + 3 (to BL5) + 1.5 (to WL1) = 7.5 fF; BL5: 6 + 3 = 9 fF, over three rows
        self.assertEqual(loads["BL"][1], "BL5")
        self.assertAlmostEqual(loads["BL"][0], 3.0, places=3)

    def test_worst_found_in_either_order(self):
        _, last = run("caps.spice")
        _, first = run("caps_first.spice")
        self.assertEqual(last["IN_LOW"], (4.0, "IN_LOW7"))
        self.assertEqual(first["IN_LOW"], (4.0, "IN_LOW4"))

    def test_row_lines_per_group(self):
        _, loads = run("caps.spice")
        self.assertAlmostEqual(loads["WL"][0], 10.5, places=3)
        self.assertAlmostEqual(loads["PWSB"][0], 15.0, places=3)

    def test_group_nodes_whole(self):
        _, loads = run("caps.spice")
        self.assertEqual(loads["HT"], (200.0, "HT_1_1"))
        self.assertEqual(loads["FB"], (30.0, "FB_1_1_1"))


class BrokenInputs(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertNotEqual(run("missing.spice")[0], 0)

    def test_garbled_value_fails(self):
        self.assertNotEqual(run("garbled.spice")[0], 0)

    def test_missing_net_fails(self):
        self.assertNotEqual(run("no_pwsb.spice")[0], 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
