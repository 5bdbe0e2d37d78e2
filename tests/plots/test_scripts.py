# Datasheet plot scripts on made-up runs

import os
import subprocess
import sys
import tempfile
import unittest

PLOTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "doc", "plots")
READ_VECTORS = "v(re) v(wl7) v(bl2) v(bl6) v(vref) v(sae) v(dout0) v(dout1)"
FUSE_VECTORS = " ".join(f"i(v.xf{group}{bit}.vsense)" for group in "abd" for bit in range(4))


def edge(moment, at, low, high):
    """Level that steps from low to high over 0.1 ns at time at."""
    share = min(max((moment - at) / 1e-10, 0.0), 1.0)
    return low + share * (high - low)


def read_row(moment):
    vdd = 1.8
    return [edge(moment, 1e-9, 0, vdd), edge(moment, 1.5e-9, 0, vdd), edge(moment, 2e-9, 0, 0.75),
            edge(moment, 2e-9, 0, 0.2), 0.45, edge(moment, 6e-9, 0, vdd), edge(moment, 6.5e-9, 0, vdd),
            edge(moment, 6.4e-9, vdd, 0)]


def fuse_row(moment):
    pulse = edge(moment, 0.2e-6, 0, 17e-3) - edge(moment, 1.2e-6, 0, 16.7e-3)
    return [pulse] * 4 + [1e-6] * 8


class Scripts(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, path, text):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as stream:
            stream.write(text)

    def run_folder(self, name, data, vectors, row, stop, points):
        folder = os.path.join(self.root, name)
        self.write(os.path.join(folder, "run.sp"), f"made-up run\n.param vdd=1.8\n.control\nrun\nwrdata {data} {vectors}\n.endc\n")
        lines = []
        for k in range(points + 1):
            moment = stop * k / points
            lines.append(" ".join(f"{moment:.10e} {value:.10e}" for value in row(moment)))
        self.write(os.path.join(folder, data), "\n".join(lines) + "\n")
        return folder

    def plot(self, script, *arguments):
        target = os.path.join(self.root, "out.png")
        if os.path.exists(target):
            os.remove(target)
        result = subprocess.run([sys.executable, os.path.join(PLOTS, script), *arguments, target, "--corner", "tt"],
                                capture_output=True, text=True)
        return result, os.path.exists(target)

    def assert_refused(self, script, *arguments):
        result, written = self.plot(script, *arguments)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertFalse(written)
        print(f"  refused: {result.stderr.strip().splitlines()[-1]}")

    def test_read_plot(self):
        folder = self.run_folder("read", "readpath_wave.dat", READ_VECTORS, read_row, 20e-9, 400)
        result, written = self.plot("plot_read.py", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(written)
        self.assertIn("sae_ns = 5.000", result.stdout)
        self.assertIn("access_ns = 5.500", result.stdout)

    def test_read_plot_refuses_bad_runs(self):
        folder = self.run_folder("read", "readpath_wave.dat", READ_VECTORS, read_row, 20e-9, 400)
        data = os.path.join(folder, "readpath_wave.dat")
        with open(data) as stream:
            lines = stream.read().splitlines()
        self.assert_refused("plot_read.py", os.path.join(self.root, "absent"))
        lines[100] = lines[100].replace("e", "x", 1)
        self.write(data, "\n".join(lines) + "\n")
        self.assert_refused("plot_read.py", folder)
        self.write(data, "\n".join(lines[:100]) + "\n")
        self.assert_refused("plot_read.py", folder)
        os.remove(data)
        self.assert_refused("plot_read.py", folder)

    def test_read_plot_refuses_reordered_deck(self):
        folder = self.run_folder("read", "readpath_wave.dat", READ_VECTORS, read_row, 20e-9, 400)
        swapped = READ_VECTORS.replace("v(bl2) v(bl6)", "v(bl6) v(bl2)")
        self.write(os.path.join(folder, "run.sp"), f"made-up run\n.param vdd=1.8\nwrdata readpath_wave.dat {swapped}\n")
        self.assert_refused("plot_read.py", folder)

    def test_fuse_plot(self):
        folder = self.run_folder("program", "program_current.dat", FUSE_VECTORS, fuse_row, 4.8e-6, 960)
        result, written = self.plot("plot_fuse.py", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(written)
        self.assertIn("selected_ma = 17.000", result.stdout)
        self.assertIn("unselected_ua = 1.000", result.stdout)

    def test_fuse_plot_refuses_bad_runs(self):
        folder = self.run_folder("program", "program_current.dat", FUSE_VECTORS, fuse_row, 4.8e-6, 960)
        self.assert_refused("plot_fuse.py", os.path.join(self.root, "absent"))
        self.write(os.path.join(folder, "program_current.dat"), "0 1e-3\n1e-9 1e-3\n")
        self.assert_refused("plot_fuse.py", folder)

    def test_offset_plot(self):
        log = os.path.join(self.root, "cell_mismatch.log")
        self.write(log, "".join(f"sample_offset_mv = {value - 15.5}\n" for value in range(32)))
        result, written = self.plot("plot_offset.py", log)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(written)
        self.assertIn("mean = 0\n", result.stdout)

    def test_offset_plot_refuses_bad_logs(self):
        self.assert_refused("plot_offset.py", os.path.join(self.root, "absent.log"))
        log = os.path.join(self.root, "garbled.log")
        self.write(log, "".join(f"sample_offset_mv = {value}\n" for value in range(31)) + "sample_offset_mv = -\n")
        self.assert_refused("plot_offset.py", log)
        self.write(log, "".join(f"sample_offset_mv = {value}\n" for value in range(20)))
        self.assert_refused("plot_offset.py", log)


if __name__ == "__main__":
    unittest.main(verbosity=2)
