#!/usr/bin/env python3
"""Model parameter script tests."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SCRIPT = os.path.join(ROOT, "benches", "model", "parameters.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import parameters  # noqa: E402


def divider_level_mv(resistance, trip, vref=0.45):
    """Bitline of a follower and keeper divider, 1/V linear in R, crossing VREF at trip ohm."""
    keeper = 1000.0
    source = vref * (keeper + trip) / keeper
    return 1000.0 * (source * keeper / (keeper + resistance) - vref)


def block_log(latch_rise=0.48, latch_fall=0.38, field_trip=1800.0, margin_trip=3900.0, vref=0.45):
    lines = [
        "sae_ns = 4.95", "done_ns = 0.96", "done_fall_ns = 0.29", "wordline_ns = 0.49",
        "header_ns = 0.59", "bitline_ready_ns = 0.62",
        f"latch_rise_ns = {latch_rise}", f"latch_fall_ns = {latch_fall}", f"vref_v = {vref}",
    ]
    for resistance in parameters.FIELD_CASES:
        lines.append(f"level_field_{int(resistance)}_mv = {divider_level_mv(resistance, field_trip, vref):.6f}")
    for resistance in parameters.MARGIN_CASES:
        lines.append(f"level_margin_{int(resistance)}_mv = {divider_level_mv(resistance, margin_trip, vref):.6f}")
    return "\n".join(lines) + "\n"


CELL_LOG = ("cell0_offset_mv = 0.5\ncell1_offset_mv = -0.25\ncell2_offset_mv = 0.125\n"
            "cell3_offset_mv = -1\nhalf_noise_mv = 1.0\n")


def mismatch_log(values):
    return "".join(f"sample_offset_mv = {value}\n" for value in values)


class Figures(unittest.TestCase):

    def test_reads_name_value_lines(self):
        found = parameters.figures("noise\nsae_ns = 4.5\n  meas tran x failed!\nsae_ns = 5\n")
        self.assertEqual(found["sae_ns"], [4.5, 5.0])

    def test_empty_value_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.figures("sae_ns = \n")

    def test_garbled_value_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.figures("sae_ns = 4.9x\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.one({}, "sae_ns")

    def test_repeated_figure_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.one({"sae_ns": [1.0, 2.0]}, "sae_ns")

    def test_nan_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.one({"sae_ns": [math.nan]}, "sae_ns")


class Trip(unittest.TestCase):

    def test_known_trip(self):
        levels = [divider_level_mv(r, 1800.0) for r in parameters.FIELD_CASES]
        self.assertAlmostEqual(parameters.trip_ohm(parameters.FIELD_CASES, levels, 0.45), 1800.0, delta=1.0)

    def test_known_trip_in_upper_bracket(self):
        levels = [divider_level_mv(r, 3900.0) for r in parameters.MARGIN_CASES]
        self.assertAlmostEqual(parameters.trip_ohm(parameters.MARGIN_CASES, levels, 0.45), 3900.0, delta=1.0)

    def test_order_of_cases_does_not_matter(self):
        cases = list(reversed(parameters.FIELD_CASES))
        levels = [divider_level_mv(r, 2500.0) for r in cases]
        self.assertAlmostEqual(parameters.trip_ohm(cases, levels, 0.45), 2500.0, delta=1.0)

    def test_swapped_sign_fails(self):
        levels = [-divider_level_mv(r, 1800.0) for r in parameters.FIELD_CASES]
        with self.assertRaises(parameters.DataError):
            parameters.trip_ohm(parameters.FIELD_CASES, levels, 0.45)

    def test_no_crossing_fails(self):
        with self.assertRaises(parameters.DataError):
            parameters.trip_ohm(parameters.FIELD_CASES, [300.0, 200.0, 100.0, 50.0], 0.45)


class Derive(unittest.TestCase):

    def derive(self, blocks, samples=None):
        samples = samples if samples is not None else [(-1) ** k * (k % 5) * 4.0 for k in range(32)]
        return parameters.derive(parameters.figures(blocks), parameters.figures(CELL_LOG),
                                 parameters.figures(mismatch_log(samples)), 1.8)

    def test_latch_takes_the_slower_edge_rise_first(self):
        self.assertEqual(self.derive(block_log(latch_rise=0.6, latch_fall=0.3))["latch_ns"], 0.6)

    def test_latch_takes_the_slower_edge_fall_first(self):
        self.assertEqual(self.derive(block_log(latch_rise=0.3, latch_fall=0.6))["latch_ns"], 0.6)

    def test_bitline_counts_from_the_later_edge(self):
        self.assertAlmostEqual(self.derive(block_log())["bitline_ns"], 0.62 - 0.59)

    def test_trips(self):
        values = self.derive(block_log(field_trip=1700.0, margin_trip=4200.0))
        self.assertAlmostEqual(values["field_trip_ohm"], 1700.0, delta=1.0)
        self.assertAlmostEqual(values["margin_trip_ohm"], 4200.0, delta=1.0)

    def test_systematic_by_position(self):
        values = self.derive(block_log())
        self.assertEqual([values[f"systematic{p}_mv"] for p in range(4)], [0.5, -0.25, 0.125, -1.0])

    def test_sigma_known_answer(self):
        samples = [10.0, -10.0] * 16
        expected = math.sqrt(32 * 100.0 / 31)
        self.assertAlmostEqual(self.derive(block_log(), samples)["sigma_mv"], expected, places=9)

    def test_sigma_scales_with_the_samples(self):
        samples = [float(k) for k in range(32)]
        single = self.derive(block_log(), samples)["sigma_mv"]
        double = self.derive(block_log(), [2 * value for value in samples])["sigma_mv"]
        self.assertAlmostEqual(double, 2 * single, places=9)

    def test_noise_of_both_halves(self):
        self.assertAlmostEqual(self.derive(block_log())["noise_mv"], math.sqrt(2.0))

    def test_too_few_samples_fail(self):
        with self.assertRaises(parameters.DataError):
            self.derive(block_log(), [1.0, 2.0, 3.0])

    def test_missing_block_figure_fails(self):
        text = block_log().replace("sae_ns = 4.95\n", "")
        with self.assertRaises(parameters.DataError):
            self.derive(text)

    def test_file_holds_every_model_key(self):
        values = self.derive(block_log())
        model = open(os.path.join(ROOT, "model", "awakey_model.sv")).read()
        for name in values:
            self.assertIn(f'"{name}"', model)


def waveform(path, rows):
    with open(path, "w") as handle:
        handle.write("time v(re) v(done) v(dout0) v(dout1) v(dout2) v(dout3)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def two_reads(done_ns, dout_ns):
    """RE at 1 ns and 26 ns, DONE and DOUT0 edges after each rising RE; others still."""
    rows = []
    for step in range(0, 5001):
        t = step * 1e-11
        re = 1.8 if (1e-9 <= t < 16e-9) or (26e-9 <= t < 41e-9) else 0.0
        done = 1.8 if (1e-9 + done_ns[0] * 1e-9 <= t < 16.3e-9) or (26e-9 + done_ns[1] * 1e-9 <= t < 41.3e-9) else 0.0
        dout = 1.8 if (1e-9 + dout_ns[0] * 1e-9 <= t < 26e-9 + dout_ns[1] * 1e-9) else 0.0
        rows.append((t, re, done, dout, 0.0, 1.8, 0.0))
    return rows


class Access(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "readpath.dat")

    def access(self):
        return parameters.read_access(parameters.load_columns(self.path), 1.8, ["dout0", "dout1", "dout2", "dout3"])

    def test_known_answer(self):
        waveform(self.path, two_reads([6.0, 6.0], [5.0, 5.0]))
        self.assertAlmostEqual(self.access() * 1e9, 6.0, delta=0.011)

    def test_late_data_counts(self):
        waveform(self.path, two_reads([6.0, 6.0], [5.0, 7.5]))
        self.assertAlmostEqual(self.access() * 1e9, 7.5, delta=0.011)

    def test_slowest_read_first(self):
        waveform(self.path, two_reads([9.0, 6.0], [5.0, 5.0]))
        self.assertAlmostEqual(self.access() * 1e9, 9.0, delta=0.011)

    def test_slowest_read_second(self):
        waveform(self.path, two_reads([6.0, 9.0], [5.0, 5.0]))
        self.assertAlmostEqual(self.access() * 1e9, 9.0, delta=0.011)

    def test_missing_done_fails(self):
        rows = [(t, re, 0.0, d0, d1, d2, d3) for t, re, _, d0, d1, d2, d3 in two_reads([6.0, 6.0], [5.0, 5.0])]
        waveform(self.path, rows)
        with self.assertRaises(parameters.DataError):
            self.access()

    def test_garbled_line_fails(self):
        waveform(self.path, two_reads([6.0, 6.0], [5.0, 5.0]))
        with open(self.path, "a") as handle:
            handle.write("4.2e-08 1.8 oops 0 0 0 0\n")
        with self.assertRaises(parameters.DataError):
            self.access()

    def test_missing_column_fails(self):
        with open(self.path, "w") as handle:
            handle.write("time v(re) v(dout0)\n0 0 0\n1e-9 1.8 0\n2e-9 1.8 1.8\n")
        with self.assertRaises(parameters.DataError):
            self.access()


class Command(unittest.TestCase):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_error_known_answer(self):
        result = self.run_script("error", "5.5", "5.0")
        self.assertEqual(result.returncode, 0)
        self.assertIn("access_error_pct = 10.000", result.stdout)

    def test_error_either_side(self):
        result = self.run_script("error", "4.5", "5.0")
        self.assertIn("access_error_pct = 10.000", result.stdout)

    def test_missing_log_fails(self):
        result = self.run_script("derive", "/nonexistent/a.log", "/nonexistent/b.log", "/nonexistent/c.log",
                                 os.path.join(tempfile.mkdtemp(), "out.params"), "--vdd", "1.8")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_waveform_fails(self):
        result = self.run_script("access", "/nonexistent/readpath.dat", "--vdd", "1.8")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
