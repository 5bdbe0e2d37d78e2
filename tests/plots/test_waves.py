# Datasheet plot measures

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "doc", "plots"))

from waves import (DataError, crossing, deck_parameter, fuse_figures, read_figures, read_timing, read_wrdata,
                   spread, value_at, wrdata_vectors)


def ramp(time, points):
    """Piecewise-linear wave through (time, value) points."""
    values = []
    for moment in time:
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= moment <= stop:
                values.append(low + (high - low) * (moment - start) / (stop - start))
                break
        else:
            values.append(points[-1][1])
    return values


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path


class ReadWrdata(Files):
    def test_known_columns(self):
        path = self.write("two.dat", " 0 1.5 0 -2\n 1e-9 1.25 1e-9 3e-3\n 2e-9 0 2e-9 4\n")
        time, values = read_wrdata(path, ["a", "b"])
        self.assertEqual(time, [0, 1e-9, 2e-9])
        self.assertEqual(values["a"], [1.5, 1.25, 0])
        self.assertEqual(values["b"], [-2, 3e-3, 4])

    def test_missing_file_fails(self):
        with self.assertRaises(DataError):
            read_wrdata(os.path.join(self.folder.name, "absent.dat"), ["a"])

    def test_garbled_value_fails(self):
        path = self.write("garbled.dat", " 0 1 0 2\n 1e-9 1.x 1e-9 2\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a", "b"])

    def test_column_count_fails(self):
        path = self.write("short.dat", " 0 1 0 2\n 1e-9 1 1e-9\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a", "b"])

    def test_one_vector_too_many_fails(self):
        path = self.write("wide.dat", " 0 1 0 2\n 1e-9 1 1e-9 2\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a"])

    def test_differing_time_columns_fail(self):
        path = self.write("skew.dat", " 0 1 0 2\n 1e-9 1 2e-9 2\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a", "b"])

    def test_time_going_back_fails(self):
        path = self.write("back.dat", " 0 1\n 2e-9 1\n 1e-9 1\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a"])

    def test_empty_file_fails(self):
        path = self.write("empty.dat", "")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a"])

    def test_not_a_number_fails(self):
        path = self.write("nan.dat", " 0 1\n 1e-9 nan\n")
        with self.assertRaises(DataError):
            read_wrdata(path, ["a"])


class DeckLines(Files):
    def test_wrdata_vectors(self):
        path = self.write("run.sp", "title\n.control\nrun\nwrdata wave.dat v(RE) v(sae)\nwrdata other.dat v(x)\n.endc\n")
        self.assertEqual(wrdata_vectors(path, "wave.dat"), ["v(re)", "v(sae)"])

    def test_wrdata_absent_or_twice_fails(self):
        path = self.write("run.sp", "title\nwrdata wave.dat v(re)\nwrdata wave.dat v(sae)\n")
        with self.assertRaises(DataError):
            wrdata_vectors(path, "wave.dat")
        with self.assertRaises(DataError):
            wrdata_vectors(path, "other.dat")
        with self.assertRaises(DataError):
            wrdata_vectors(os.path.join(self.folder.name, "absent.sp"), "wave.dat")

    def test_parameter(self):
        path = self.write("run.sp", "title\n.param vdd=1.62\n.param rfresh=20 ithr=6m\n.param VDD=1.62\n")
        self.assertEqual(deck_parameter(path, "vdd"), 1.62)

    def test_parameter_missing_differing_or_garbled_fails(self):
        for text in ("title\n.param vdd2=1.8\n", "title\n.param vdd=1.8\n.param vdd=1.62\n", "title\n.param vdd=high\n"):
            path = self.write("run.sp", text)
            with self.assertRaises(DataError, msg=text):
                deck_parameter(path, "vdd")


class Crossing(unittest.TestCase):
    time = [k * 1e-10 for k in range(201)]

    def test_ramp_midpoint(self):
        values = ramp(self.time, [(0, 0), (10e-9, 1.0)])
        self.assertAlmostEqual(crossing(self.time, values, 0.5, "rise"), 5e-9, delta=1e-15)
        self.assertAlmostEqual(crossing(self.time, values, 0.25, "rise"), 2.5e-9, delta=1e-15)

    def test_edges_not_swapped(self):
        values = ramp(self.time, [(0, 0), (2e-9, 0), (3e-9, 1.8), (8e-9, 1.8), (8.5e-9, 0)])
        self.assertAlmostEqual(crossing(self.time, values, 0.9, "rise"), 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(crossing(self.time, values, 0.9, "fall"), 8.25e-9, delta=1e-15)

    def test_start_skips_earlier_edge(self):
        values = ramp(self.time, [(0, 0), (2e-9, 1), (4e-9, 0), (12e-9, 0), (14e-9, 1)])
        self.assertAlmostEqual(crossing(self.time, values, 0.5, "rise", 5e-9), 13e-9, delta=1e-15)

    def test_no_crossing_fails(self):
        values = ramp(self.time, [(0, 0), (20e-9, 0.4)])
        with self.assertRaises(DataError):
            crossing(self.time, values, 0.5, "rise")
        with self.assertRaises(DataError):
            crossing(self.time, values, 0.2, "fall")

    def test_value_at(self):
        values = ramp(self.time, [(0, 0), (20e-9, 2.0)])
        self.assertAlmostEqual(value_at(self.time, values, 5.05e-9), 0.505, delta=1e-12)
        with self.assertRaises(DataError):
            value_at(self.time, values, 21e-9)


class ReadTiming(unittest.TestCase):
    time = [k * 1e-11 for k in range(2001)]
    vdd = 1.8

    def waves(self, intact_edge, blown_edge):
        edge = 0.1e-9
        return {
            "re": ramp(self.time, [(0, 0), (1e-9, 0), (1e-9 + edge, self.vdd)]),
            "sae": ramp(self.time, [(0, 0), (6e-9, 0), (6e-9 + edge, self.vdd)]),
            "dout0": ramp(self.time, [(0, 0), (intact_edge, 0), (intact_edge + edge, self.vdd)]),
            "dout1": ramp(self.time, [(0, self.vdd), (blown_edge, self.vdd), (blown_edge + edge, 0)]),
            "bl2": [0.75] * len(self.time),
            "bl6": [0.20] * len(self.time),
            "vref": [0.45] * len(self.time),
        }

    def test_known_read(self):
        timing = read_timing(self.time, self.waves(7e-9, 6.5e-9), self.vdd)
        self.assertAlmostEqual(timing["sae_ns"], 5.0, delta=1e-6)
        self.assertAlmostEqual(timing["intact_ns"], 6.0, delta=1e-6)
        self.assertAlmostEqual(timing["blown_ns"], 5.5, delta=1e-6)
        self.assertAlmostEqual(timing["intact_mv"], 300.0, delta=1e-6)
        self.assertAlmostEqual(timing["blown_mv"], -250.0, delta=1e-6)

    def test_later_edge_in_both_orders(self):
        self.assertAlmostEqual(read_timing(self.time, self.waves(7e-9, 6.5e-9), self.vdd)["access_ns"], 6.0, delta=1e-6)
        self.assertAlmostEqual(read_timing(self.time, self.waves(6.5e-9, 7e-9), self.vdd)["access_ns"], 6.0, delta=1e-6)
        self.assertAlmostEqual(read_timing(self.time, self.waves(6.2e-9, 7.5e-9), self.vdd)["access_ns"], 6.5, delta=1e-6)

    def test_swapped_outputs_fail(self):
        waves = self.waves(7e-9, 6.5e-9)
        waves["dout0"], waves["dout1"] = waves["dout1"], waves["dout0"]
        with self.assertRaises(DataError):
            read_timing(self.time, waves, self.vdd)

    def test_half_supply_threshold(self):
        waves = self.waves(7e-9, 6.5e-9)
        waves["re"] = ramp(self.time, [(0, 0), (1e-9, 0), (3e-9, self.vdd)])
        self.assertAlmostEqual(read_timing(self.time, waves, self.vdd)["sae_ns"], 4.05, delta=1e-6)


class FuseFigures(unittest.TestCase):
    time = [k * 1e-8 for k in range(481)]

    def currents(self, first, second, stray_b, stray_d):
        pulse = [(0, 0), (0.2e-6, 0), (0.21e-6, 1), (1.2e-6, 1), (1.21e-6, 0.02)]
        shape = ramp(self.time, pulse)
        quiet = [0.0] * len(self.time)
        currents = {name: list(quiet) for name in ("a0", "a1", "b0", "d0")}
        currents["a0"] = [first * value for value in shape]
        currents["a1"] = [second * value for value in shape]
        currents["b0"] = ramp(self.time, [(0, 0), (2.4e-6, 0), (2.41e-6, stray_b), (2.42e-6, 0)])
        currents["d0"] = ramp(self.time, [(0, 0), (4.6e-6, 0), (4.61e-6, stray_d), (4.62e-6, 0)])
        return currents

    def figures(self, currents):
        return fuse_figures(self.time, currents, ["a0", "a1"], ["b0", "d0"], (0.4e-6, 1.0e-6), 6e-3)

    def test_known_pulse(self):
        figures = self.figures(self.currents(17e-3, 17e-3, 3e-6, -8e-6))
        self.assertAlmostEqual(figures["selected_ma"], 17.0, delta=1e-9)
        self.assertAlmostEqual(figures["unselected_ua"], 8.0, delta=1e-9)
        self.assertAlmostEqual(figures["above_us"], 1.0, delta=0.01)

    def test_weakest_selected_in_both_orders(self):
        self.assertAlmostEqual(self.figures(self.currents(17e-3, 12e-3, 0, 0))["selected_ma"], 12.0, delta=1e-9)
        self.assertAlmostEqual(self.figures(self.currents(12e-3, 17e-3, 0, 0))["selected_ma"], 12.0, delta=1e-9)

    def test_worst_unselected_in_both_orders(self):
        self.assertAlmostEqual(self.figures(self.currents(17e-3, 17e-3, 3e-6, -8e-6))["unselected_ua"], 8.0, delta=1e-9)
        self.assertAlmostEqual(self.figures(self.currents(17e-3, 17e-3, -8e-6, 3e-6))["unselected_ua"], 8.0, delta=1e-9)

    def test_reversed_sense_fails(self):
        with self.assertRaises(DataError):
            self.figures(self.currents(-17e-3, -17e-3, 0, 0))

    def test_fuse_that_never_blows_fails(self):
        currents = self.currents(17e-3, 17e-3, 0, 0)
        currents["a0"] = [17e-3 if moment > 0.2e-6 else 0 for moment in self.time]
        with self.assertRaises(DataError):
            self.figures(currents)


class Offsets(Files):
    def test_known_spread(self):
        figures = spread([1.0, 2.0, 3.0, 4.0])
        self.assertEqual(figures["count"], 4)
        self.assertAlmostEqual(figures["mean"], 2.5)
        self.assertAlmostEqual(figures["sigma"], math.sqrt(5 / 3))
        self.assertEqual((figures["low"], figures["high"]), (1.0, 4.0))

    def test_sign_kept(self):
        self.assertAlmostEqual(spread([-3.0, -1.0])["mean"], -2.0)

    def test_one_value_fails(self):
        with self.assertRaises(DataError):
            spread([1.0])

    def test_read_figures(self):
        path = self.write("log", "Circuit: cells\nsample_offset_mv = 1.5\nsample_offset_mv_total = 9\n"
                                 "sample_offset_mv = -2.25e+00\nnote: done\n")
        self.assertEqual(read_figures(path, "sample_offset_mv"), [1.5, -2.25])
        self.assertEqual(read_figures(path, "sample_offset_mv", 2), [1.5, -2.25])

    def test_read_figures_bad_inputs_fail(self):
        good = self.write("good", "sample_offset_mv = 1.5\nsample_offset_mv = 2\n")
        garbled = self.write("garbled", "sample_offset_mv = 1.5\nsample_offset_mv = 2.0.1\n")
        absent = self.write("absent", "ones = 0.5\n")
        with self.assertRaises(DataError):
            read_figures(good, "sample_offset_mv", 32)
        with self.assertRaises(DataError):
            read_figures(garbled, "sample_offset_mv")
        with self.assertRaises(DataError):
            read_figures(absent, "sample_offset_mv")
        with self.assertRaises(DataError):
            read_figures(os.path.join(self.folder.name, "missing"), "sample_offset_mv")


if __name__ == "__main__":
    unittest.main(verbosity=2)
