"""Known answers and broken inputs for tests/pex/compare_netlists.py."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import compare_netlists as compare  # noqa: E402

LOGS = os.path.join(compare.ROOT, "tests", "cases", "compare", "logs")


def read(name):
    print(f"reading {name}", file=sys.stderr)
    with open(os.path.join(LOGS, name)) as f:
        return compare.figures(f.read(), name)


class Figures(unittest.TestCase):
    def test_deck_log(self):
        found = read("deck.log")
        self.assertEqual(found["ia0"], [1.730415e-02])  # the at= time is not a value
        self.assertEqual(found["selected_ma"], [17.3041])
        self.assertEqual(found["blown_selected"], [1.00592, 1.00495, 1.00495])
        self.assertEqual(found["ub0"], [-1.5819e-05])
        self.assertNotIn("No", found)

    def test_command_log_in_print_order(self):
        found = read("command.log")
        self.assertEqual(found, {"offset_mv": [0.0248, 0.10109]})

    def test_garbled_and_empty_refused(self):
        for name in ("garbled.log", "empty.log"):
            with self.subTest(log=name):
                with self.assertRaises(compare.CompareError):
                    read(name)

    def test_missing_log_refused(self):
        with self.assertRaises(OSError):
            read("missing.log")


class Tolerance(unittest.TestCase):
    def both_orders(self, first, second, floor=0.0):
        forward = compare.within(first, second, 0.1, floor)
        backward = compare.within(second, first, 0.1, floor)
        self.assertEqual(forward, backward)
        return forward

    def test_a_tenth(self):
        self.assertTrue(self.both_orders(15.0, 16.0))
        self.assertTrue(self.both_orders(8.2, 9.0))
        self.assertFalse(self.both_orders(8.2, 9.2))

    def test_factor_of_two_and_sign(self):
        self.assertFalse(self.both_orders(8.19, 15.82))
        self.assertFalse(self.both_orders(0.146, -0.146))

    def test_floor_near_zero(self):
        # 0.01 mV against 0.025 mV is 60% apart but within a tenth of a 0.2 mV floor
        self.assertTrue(self.both_orders(0.01, 0.025, floor=0.2))
        self.assertFalse(self.both_orders(0.01, 0.025))
        self.assertFalse(self.both_orders(0.01, 0.05, floor=0.2))
        self.assertTrue(self.both_orders(0.0, 0.0))

    def test_nan_differs(self):
        self.assertFalse(self.both_orders(float("nan"), 1.0))


class Compare(unittest.TestCase):
    def test_rows_and_worst(self):
        merged = {"program.unselected_ua": [15.82], "offset.offset_mv": [0.0248, 0.101]}
        unmerged = {"program.unselected_ua": [8.19], "offset.offset_mv": [0.0250, 0.105]}
        rows, lacking = compare.compare(merged, unmerged, 0.1, {"offset.offset_mv": 0.2})
        self.assertEqual(lacking, [])
        verdicts = {(name, index): ok for name, index, _, _, ok in rows}
        self.assertEqual(verdicts, {("offset.offset_mv", 0): True, ("offset.offset_mv", 1): True,
                                    ("program.unselected_ua", 0): False})

    def test_listed_misses(self):
        rows = [("a.x", 0, 1.0, 2.0, False), ("a.y", 0, 1.0, 1.0, True), ("a.z", 0, 5.0, 1.0, False)]
        bad, listed, cleared = compare.verdict(rows, {"a.x": "draws differ", "a.y": "draws differ"})
        self.assertEqual([row[0] for row in bad], ["a.z"])
        self.assertEqual(listed, ["a.x"])
        self.assertEqual(cleared, ["a.y"])

    def test_lacking_figures(self):
        rows, lacking = compare.compare({"a": [1.0], "b": [1.0, 2.0]}, {"b": [1.0], "c": [3.0]}, 0.1, {})
        self.assertEqual(rows, [])
        self.assertEqual(sorted(lacking), ["a", "b", "c"])

    def test_sample_means(self):
        runs = [{"ones": [0.5]}, {"ones": [0.75]}, {"ones": [0.25]}, {"ones": [1.0]}]
        self.assertEqual(compare.sample_means(runs, ["ones"], 4, "test"), {"ones": [0.625]})
        with self.assertRaises(compare.CompareError):
            compare.sample_means(runs, ["ones"], 5, "test")
        with self.assertRaises(compare.CompareError):
            compare.sample_means(runs + [{"split_mv": [0.1]}], ["ones"], 5, "test")


class Configurations(unittest.TestCase):
    settings = {"base": "tests/cases/compare/base.toml", "benches": ["program"],
                "sampled": {"powerup": {"samples": 3, "figures": ["ones"]}}}

    def signoff(self, extracted="build/pex/awakey_group.spice"):
        cell = {"name": "awakey_group", "layout": "build/gds/{cell}.gds", "extracted": extracted}
        return {"cell": [cell], "bench": [{"name": "program", "deck": "benches/program.sp",
                                           "as_printed": ["unselected_ua"]}]}

    def test_unmerged_drops_extracted(self):
        path = os.path.join(compare.ROOT, "tests", "cases", "compare", "base.toml")
        texts = compare.configurations(self.signoff(os.path.relpath(path, compare.ROOT)), self.settings)
        self.assertIn('extracted = "tests/cases/compare/base.toml"', texts["merged"])
        self.assertNotIn("extracted", texts["unmerged"])
        for text in texts.values():
            self.assertIn('as_printed = ["unselected_ua"]', text)
            self.assertIn('figure = "powerup.ones"', text)
            self.assertIn("samples = 3", text)

    def test_missing_netlist_or_bench_refused(self):
        with self.assertRaises(compare.CompareError):
            compare.configurations(self.signoff("build/none/awakey_group.spice"), self.settings)
        with self.assertRaises(compare.CompareError):
            compare.configurations({"cell": [], "bench": []}, self.settings)
        with self.assertRaises(compare.CompareError):
            compare.configurations(self.signoff("tests/cases/compare/base.toml"),
                                   dict(self.settings, benches=["program", "offset"]))


if __name__ == "__main__":
    unittest.main()
