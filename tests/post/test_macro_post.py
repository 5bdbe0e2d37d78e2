"""Tests of the macro bench post-processing."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "tools"))
import macro_post  # noqa: E402

VDD = 1.8
NAMES = ["time", "re", "done", "dout0", "dout1", "dout2", "dout3", "finished"]


def step(t, at, rise=0.1e-9, high=VDD):
    """A ramp from 0 to high that starts at time at."""
    if t <= at:
        return 0.0
    if t >= at + rise:
        return high
    return high * (t - at) / rise


def pulse(t, start, stop):
    return step(t, start) - step(t, stop)


def write(path, reads, finished=True):
    """Reads: list of (re_start, done_at, {output index: toggle time}), RE high for 100 ns."""
    times = [i * 0.05e-9 for i in range(int(400e-9 / 0.05e-9))]
    with open(path, "w") as out:
        out.write(" ".join(NAMES) + "\n")
        for t in times:
            re = sum(pulse(t, start, start + 100e-9) for start, _, _ in reads)
            done = sum(pulse(t, done_at, start + 101e-9) for start, done_at, _ in reads)
            outs = []
            for index in range(4):
                level = 0.0
                for _, _, toggles in reads:
                    if index in toggles:
                        level = VDD - level if t >= toggles[index] + 0.1e-9 else level
                outs.append(level)
            row = [t, re, done] + outs + [VDD if finished else 0.0]
            out.write(" ".join(f"{value:.6e}" for value in row) + "\n")


class ReadAccess(unittest.TestCase):
    def run_post(self, path):
        return macro_post.read_access(macro_post.load(path), VDD, ["dout0", "dout1", "dout2", "dout3"])

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 16e-9, {0: 15e-9}), (210e-9, 217e-9, {1: 219e-9})])
            worst, reads, missing = self.run_post(path)
            self.assertEqual(reads, 2)
            self.assertEqual(missing, 0)
            self.assertAlmostEqual(worst * 1e9, 9.1, delta=0.1)

    def test_worst_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            first = os.path.join(folder, "first.dat")
            second = os.path.join(folder, "second.dat")
            write(first, [(10e-9, 22e-9, {}), (210e-9, 214e-9, {})])
            write(second, [(10e-9, 14e-9, {}), (210e-9, 222e-9, {})])
            self.assertAlmostEqual(self.run_post(first)[0] * 1e9, 12.05, delta=0.1)
            self.assertAlmostEqual(self.run_post(second)[0] * 1e9, 12.05, delta=0.1)

    def test_rising_edge_of_read_enable(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 15e-9, {})])
            self.assertAlmostEqual(self.run_post(path)[0] * 1e9, 5.05, delta=0.1)

    def test_read_without_done(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 500e-9, {})])
            worst, _, missing = self.run_post(path)
            self.assertEqual(missing, 1)
            self.assertGreater(worst, 99e-9)


class Command(unittest.TestCase):
    def command(self, *args):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "..", "tools", "macro_post.py"), *args],
                              capture_output=True, text=True)

    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 16e-9, {2: 17e-9}), (210e-9, 213e-9, {})])
            result = self.command(path, "--vdd", "1.8")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("reads = 2", result.stdout)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["read_access_ns"]), 7.05, delta=0.1)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.command("/nonexistent/macro.dat", "--vdd", "1.8").returncode, 0)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 16e-9, {})])
            with open(path, "a") as out:
                out.write("1e-7 garbage 0 0\n")
            self.assertNotEqual(self.command(path, "--vdd", "1.8").returncode, 0)

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            with open(path, "w") as out:
                out.write("time re\n0 0\n1e-9 1.8\n")
            self.assertNotEqual(self.command(path, "--vdd", "1.8").returncode, 0)

    def test_unfinished_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "a.dat")
            write(path, [(10e-9, 16e-9, {})], finished=False)
            self.assertNotEqual(self.command(path, "--vdd", "1.8").returncode, 0)


if __name__ == "__main__":
    unittest.main()
