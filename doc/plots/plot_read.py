# Read waveform plot

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waves import DataError, deck_parameter, read_timing, read_wrdata, wrdata_vectors

VECTORS = {name: f"v({name})" for name in ["re", "wl7", "bl2", "bl6", "vref", "sae", "dout0", "dout1"]}
DATA = "readpath_wave.dat"
LIMIT = 150_000

parser = argparse.ArgumentParser(description="Plot the first read of the read path bench")
parser.add_argument("run", help="run folder of a readpath bench, with run.sp and readpath_wave.dat")
parser.add_argument("target", help="PNG to write")
parser.add_argument("--corner", required=True)
arguments = parser.parse_args()

# Read and measure the field read
data = os.path.join(arguments.run, DATA)
print(f"plot_read: reading {data}")
try:
    deck = os.path.join(arguments.run, "run.sp")
    vdd = deck_parameter(deck, "vdd")
    written = wrdata_vectors(deck, DATA)
    if written != list(VECTORS.values()):
        raise DataError(f"the deck writes {' '.join(written)} into {DATA}, expected {' '.join(VECTORS.values())}")
    time, waves = read_wrdata(data, list(VECTORS))
    timing = read_timing(time, waves, vdd)
except DataError as error:
    sys.exit(f"plot_read: {error}")
for name, value in timing.items():
    print(f"plot_read: {name} = {value:.3f}")

# Keep the first read, up to 20 ns
stop = min(20e-9, time[-1])
shown = [k for k, moment in enumerate(time) if moment <= stop]
nanoseconds = [1e9 * time[k] for k in shown]


def trace(name):
    return [waves[name][k] for k in shown]


# Draw the three panels
figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6.2), dpi=100)
axes[0].plot(nanoseconds, trace("re"), label="RE")
axes[0].plot(nanoseconds, trace("wl7"), label="WL7")
axes[0].plot(nanoseconds, trace("sae"), label="SAE")
axes[0].set_ylabel("V")
axes[0].legend(loc="upper right", fontsize=8)

axes[1].plot(nanoseconds, trace("bl2"), label="BL2, intact fuse (20 ohm)")
axes[1].plot(nanoseconds, trace("bl6"), label="BL6, blown fuse (5 kohm)")
axes[1].plot(nanoseconds, trace("vref"), "k--", linewidth=1, label="VREF")
axes[1].set_ylabel("V")
axes[1].legend(loc="upper right", fontsize=8)

axes[2].plot(nanoseconds, trace("dout0"), label="DOUT0 (intact, reads 1)")
axes[2].plot(nanoseconds, trace("dout1"), label="DOUT1 (blown, reads 0)")
axes[2].set_ylabel("V")
axes[2].set_xlabel("time (ns)")
axes[2].legend(loc="center right", fontsize=8)
for axis in axes:
    axis.grid(True, linewidth=0.3)

# Label the delays
marks = (
    f"SAE {timing['sae_ns']:.2f} ns after RE, later DOUT edge {timing['access_ns']:.2f} ns after RE, "
    f"bitlines {timing['intact_mv']:+.0f} and {timing['blown_mv']:+.0f} mV from VREF at SAE"
)
figure.suptitle(
    f"Field read of row 7, word 2, at {arguments.corner} (VDD {vdd:g} V)\n"
    f"readpath bench, extracted header groups, schematic periphery", fontsize=10)
figure.text(0.5, 0.01, marks, ha="center", fontsize=8)
figure.tight_layout(rect=(0, 0.03, 1, 1))

# Write the picture
figure.savefig(arguments.target)
size = os.path.getsize(arguments.target)
if size >= LIMIT:
    sys.exit(f"plot_read: {arguments.target} is {size} bytes, over {LIMIT}")
print(f"plot_read: wrote {arguments.target} ({size} bytes)")
