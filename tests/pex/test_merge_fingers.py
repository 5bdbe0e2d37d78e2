"""Known answers and broken inputs for tools/merge_fingers.py."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TOOL = os.path.join(ROOT, "tools", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "pex")


def run(case):
    """Merge one case; return (exit code, devices by name with their fields, other lines)."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "out.spice")
        code = subprocess.run([sys.executable, TOOL, os.path.join(CASES, case), out],
                              capture_output=True, text=True).returncode
        if code != 0:
            return code, None, None
        devices, other = {}, []
        with open(out) as f:
            text = f.read()
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("X"):
                params = dict(f.split("=") for f in fields[6:])
                devices[fields[0]] = (fields[1:6], {k: float(v) for k, v in params.items()})
            else:
                other.append(line)
        return code, devices, other


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.code, self.devices, self.other = run("fingers.spice")

    def test_three_fingers_become_one_device(self):
        self.assertEqual(self.code, 0)
        nets, p = self.devices["X0"]
        self.assertEqual(nets, ["OUT", "A", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"])
        self.assertEqual(p["nf"], 3)
        self.assertAlmostEqual(p["w"], 30)  # 3 x 10, not 10 and not 60
        self.assertAlmostEqual(p["l"], 0.15)

    def test_diffusions_follow_a_swapped_finger(self):
        # OUT side: 2 + 3 + 2, VDD side: 1 + 1 + 1; a swap missed gives 5 and 5
        _, p = self.devices["X0"]
        self.assertAlmostEqual(p["ad"], 7)
        self.assertAlmostEqual(p["as"], 3)
        self.assertAlmostEqual(p["pd"], 20)
        self.assertAlmostEqual(p["ps"], 12)

    def test_other_gate_or_length_stays_apart(self):
        self.assertEqual(sorted(self.devices), ["X0", "X3", "X4", "X5"])
        self.assertEqual(self.devices["X3"][0][1], "B")
        self.assertAlmostEqual(self.devices["X5"][1]["l"], 0.5)
        for name in ("X3", "X4", "X5"):
            self.assertEqual(self.devices[name][1]["nf"], 1)
            self.assertAlmostEqual(self.devices[name][1]["w"], 2)

    def test_capacitor_and_ports_kept(self):
        self.assertIn("C0 OUT VSS 1.5f", self.other)
        self.assertIn(".subckt case VDD VSS A B OUT", self.other)
        self.assertIn(".ends case", self.other)


class BrokenInputs(unittest.TestCase):
    def test_refused(self):
        for case in ("garbled_param.spice", "no_width.spice", "two_subckts.spice",
                     "unknown_device.spice", "multiplier.spice", "no_transistor.spice",
                     "missing.spice"):
            with self.subTest(case=case):
                self.assertNotEqual(run(case)[0], 0)


if __name__ == "__main__":
    unittest.main()
