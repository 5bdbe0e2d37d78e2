# Fuse current plot

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waves import DataError, deck_parameter, fuse_figures, read_wrdata, wrdata_vectors

VECTORS = {f"{group}{bit}": f"i(v.xf{group}{bit}.vsense)" for group in "abd" for bit in range(4)}
DATA = "program_current.dat"
SELECTED = ["a0", "a1", "a2", "a3"]
UNSELECTED = ["b0", "b2", "d0", "d1", "d2", "d3"]
WINDOW = (400e-9, 1.0e-6)
BLOW_CURRENT = 6e-3
LIMIT = 150_000

parser = argparse.ArgumentParser(description="Plot the fuse currents of the program bench")
parser.add_argument("run", help="run folder of a program bench, with run.sp and program_current.dat")
parser.add_argument("target", help="PNG to write")
parser.add_argument("--corner", required=True)
arguments = parser.parse_args()

# Read and measure the currents
data = os.path.join(arguments.run, DATA)
print(f"plot_fuse: reading {data}")
try:
    deck = os.path.join(arguments.run, "run.sp")
    vdd = deck_parameter(deck, "vdd")
    written = wrdata_vectors(deck, DATA)
    if written != list(VECTORS.values()):
        raise DataError(f"the deck writes {' '.join(written)} into {DATA}, expected {' '.join(VECTORS.values())}")
    time, currents = read_wrdata(data, list(VECTORS))
    figures = fuse_figures(time, currents, SELECTED, UNSELECTED, WINDOW, BLOW_CURRENT)
except DataError as error:
    sys.exit(f"plot_fuse: {error}")
for name, value in figures.items():
    print(f"plot_fuse: {name} = {value:.3f}")
microseconds = [1e6 * moment for moment in time]

# Draw the selected fuses in mA
figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5.6), dpi=100)
top = axes[0]
top.plot(microseconds, [1e3 * value for value in currents["a0"]], label="group a, each of its four fuses")
top.plot(microseconds, [1e3 * value for value in currents["b1"]], label="group b, fuse 1 (fuse 3 alike)")
top.axhline(8, color="r", linestyle="--", linewidth=1, label="8 mA, specification's least selected current")
top.axhline(1e3 * BLOW_CURRENT, color="k", linestyle=":", linewidth=1, label="6 mA, fuse model threshold")
top.set_ylabel("selected fuse current (mA)")
top.set_ylim(-1, 1.5 * max(1e3 * max(currents["a0"]), 1e3 * max(currents["b1"]), 8))
top.legend(loc="upper right", fontsize=8)

# Draw the fuses not to be blown in uA
bottom = axes[1]
for name, label in (("b0", "group b, fuse 0"), ("b2", "group b, fuse 2 (cell at 1)"), ("d0", "row 1, group d, fuse 0")):
    bottom.plot(microseconds, [1e6 * value for value in currents[name]], label=label)
bottom.set_ylabel("unselected fuse current (uA)")
bottom.set_xlabel("time (us)")
bottom.legend(loc="upper right", fontsize=8)
for axis in axes:
    axis.grid(True, linewidth=0.3)

# Label the figures
figure.suptitle(
    f"Fuse currents while programming, at {arguments.corner} (VDD {vdd:g} V)\n"
    f"program bench, extracted header groups, wiring resistance from the drawing", fontsize=10)
figure.text(0.5, 0.01,
            f"least selected {figures['selected_ma']:.1f} mA (0.4 to 1.0 us), "
            f"most unselected {figures['unselected_ua']:.1f} uA, "
            f"group a fuse 0 above 6 mA for {figures['above_us']:.2f} us",
            ha="center", fontsize=8)
figure.tight_layout(rect=(0, 0.03, 1, 1))

# Write the picture
figure.savefig(arguments.target)
size = os.path.getsize(arguments.target)
if size >= LIMIT:
    sys.exit(f"plot_fuse: {arguments.target} is {size} bytes, over {LIMIT}")
print(f"plot_fuse: wrote {arguments.target} ({size} bytes)")
