#!/usr/bin/env python3
"""Offset figures from the bisection log"""

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases", "offset")
sys.path.insert(0, os.path.join(ROOT, "benches", "offset"))

import figures  # noqa: E402

with open(os.path.join(CASES, "bisection.log")) as handle:
    GOOD = handle.read()


def run(text):
    """Exit status, printed figures and the worst line of figures.py on a log."""
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "offset.log")
        with open(path, "w") as handle:
            handle.write(text)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = figures.main([path])
    return status, out.getvalue(), err.getvalue()


def swap_cells(text, first, second):
    text = text.replace(f"cell{first}_mv", "cell_swap_mv").replace(f"cell{second}_mv", f"cell{first}_mv")
    return text.replace("cell_swap_mv", f"cell{second}_mv")


class Good(unittest.TestCase):
    def test_known_values(self):
        status, out, err = run(GOOD)
        self.assertEqual(status, 0, err)
        lines = out.splitlines()
        self.assertEqual(lines[0], "pwsb_fall_ns = 0.7676")
        self.assertEqual(lines[1:5], ["cell0_mv = -0.04425", "cell1_mv = 0.12970", "cell2_mv = 0.09003",
                                      "cell3_mv = -0.00153"])
        self.assertEqual(lines[5:], ["offset_mv = 0.04425", "offset_mv = 0.12970", "offset_mv = 0.09003",
                                     "offset_mv = 0.00153"])
        self.assertIn("worst cell 1: +0.12970 mV", err)

    def test_worst_in_both_orders(self):
        # a negative worst first, then the positive one moved last
        text = swap_cells(GOOD, 0, 1).replace("offset_mv = 0.04425\noffset_mv = 0.1297",
                                              "offset_mv = 0.1297\noffset_mv = 0.04425")
        text = text.replace("cell0_mv = 0.1297", "cell0_mv = -0.1297")
        status, out, err = run(text)
        self.assertEqual(status, 0, err)
        self.assertIn("worst cell 0: -0.12970 mV", err)
        text = swap_cells(GOOD, 1, 3).replace("offset_mv = 0.1297\noffset_mv = 0.09003\noffset_mv = 0.00153",
                                              "offset_mv = 0.00153\noffset_mv = 0.09003\noffset_mv = 0.1297")
        status, out, err = run(text)
        self.assertEqual(status, 0, err)
        self.assertIn("worst cell 3: +0.12970 mV", err)


class Bad(unittest.TestCase):
    def refuse(self, text, words):
        status, out, err = run(text)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertIn(words, err)

    def test_missing_cell(self):
        self.refuse(GOOD.replace("cell2_mv = 0.09003\n", ""), "'cell2_mv' is printed 0 times")

    def test_cell_twice(self):
        self.refuse(GOOD + "cell2_mv = 0.09003\n", "'cell2_mv' is printed 2 times")

    def test_garbled_number(self):
        self.refuse(GOOD.replace("cell1_mv = 0.1297", "cell1_mv = 0.12.97"), "is not a number")

    def test_not_finite(self):
        self.refuse(GOOD.replace("cell3_mv = -0.00153", "cell3_mv = nan"), "is not finite")

    def test_failures_counted(self):
        self.refuse(GOOD.replace("offset_failures = 0", "offset_failures = 1"), "counted failures")

    def test_no_failure_count(self):
        self.refuse(GOOD.replace("offset_failures = 0\n", ""), "'offset_failures' is printed 0 times")

    def test_magnitude_of_another_cell(self):
        self.refuse(GOOD.replace("offset_mv = 0.04425", "offset_mv = 0.08850"), "is not the magnitude")

    def test_signed_magnitude(self):
        self.refuse(GOOD.replace("offset_mv = 0.04425", "offset_mv = -0.04425"), "is not the magnitude")

    def test_missing_magnitude(self):
        self.refuse(GOOD.replace("offset_mv = 0.00153\n", ""), "printed 3 times")

    def test_bracket_edge(self):
        text = GOOD.replace("cell1_mv = 0.1297", "cell1_mv = 499.999").replace("offset_mv = 0.1297",
                                                                               "offset_mv = 499.999")
        self.refuse(text, "on the bracket's edge")

    def test_no_fall_time(self):
        self.refuse(GOOD.replace("pwsb_fall_ns = 0.7676\n", ""), "'pwsb_fall_ns' is printed 0 times")

    def test_empty_log(self):
        self.refuse("", "printed 0 times")

    def test_missing_log(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(figures.main([os.path.join(CASES, "absent.log")]), 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
