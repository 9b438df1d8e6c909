#!/usr/bin/env python3
"""Plot vout in the 20 uA, 1 mA and 4 mA windows of a steady bench run (wrdata file).

Usage: python3 doc/plot_steady.py RUN_FOLDER/steady.dat doc/steady_tt.png "TITLE"
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from measure.waveform import read_wrdata  # noqa: E402

WINDOWS = [(2.2e-6, 3.2e-6, "20 uA"), (4e-6, 5e-6, "1 mA"), (6e-6, 7e-6, "4 mA")]


def main(source, target, title):
    data = read_wrdata(source, ["vout", "flag"])
    t = data["time"]
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), dpi=100, sharey=True)
    for axis, (start, end, label) in zip(axes, WINDOWS):
        inside = (t >= start) & (t <= end)
        axis.plot((t[inside] - start) * 1e9, data["vout"][inside], lw=0.8)
        axis.axhspan(1.19, 1.21, color="0.9")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time in window (ns)")
    axes[0].set_ylabel("vout (V)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
