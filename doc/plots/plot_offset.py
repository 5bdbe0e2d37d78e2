# Power-up offset distribution plot

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waves import DataError, read_figures, spread

CELLS = 32
LIMIT = 150_000

parser = argparse.ArgumentParser(description="Plot the bisected offsets of the model bench's mismatch run")
parser.add_argument("log", help="cell_mismatch.log of a model run")
parser.add_argument("target", help="PNG to write")
parser.add_argument("--corner", required=True)
arguments = parser.parse_args()

# Read the offsets
print(f"plot_offset: reading {arguments.log}")
try:
    offsets = read_figures(arguments.log, "sample_offset_mv", CELLS)
    figures = spread(offsets)
except DataError as error:
    sys.exit(f"plot_offset: {error}")
for name, value in figures.items():
    print(f"plot_offset: {name} = {value:.6g}")

# Draw the histogram
figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
axis.hist(offsets, bins=12, edgecolor="black", linewidth=0.5)
axis.axvline(figures["mean"], color="k", linestyle="--", linewidth=1,
             label=f"mean {figures['mean']:+.2f} mV, sigma {figures['sigma']:.2f} mV")
axis.axvline(0, color="gray", linewidth=0.5)
axis.set_xlabel("offset, pull towards Q = 1 (mV)")
axis.set_ylabel("cells")
axis.grid(True, linewidth=0.3)
axis.legend(loc="upper right", fontsize=8)
figure.suptitle(
    f"Power-up offset of {figures['count']} cells with the kit's mismatch, at {arguments.corner}\n"
    f"model bench, cell_mismatch run (bisected flip point), schematic cell", fontsize=10)
figure.tight_layout()

# Write the picture
figure.savefig(arguments.target)
size = os.path.getsize(arguments.target)
if size >= LIMIT:
    sys.exit(f"plot_offset: {arguments.target} is {size} bytes, over {LIMIT}")
print(f"plot_offset: wrote {arguments.target} ({size} bytes)")
