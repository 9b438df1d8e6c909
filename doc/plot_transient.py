#!/usr/bin/env python3
"""Plot vout and flag of a transient bench run (wrdata file) for the datasheet.

Usage: python3 doc/plot_transient.py RUN_FOLDER/transient.dat doc/transient_tt.png "TITLE"
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from measure.waveform import read_wrdata  # noqa: E402

STEP = 2.2e-6


def main(source, target, title):
    data = read_wrdata(source, ["vout", "flag"])
    t_us = data["time"] * 1e6
    figure, (whole, step) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    whole.plot(t_us, data["vout"], lw=0.8)
    whole.axhspan(1.176, 1.224, color="0.9")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("vout (V)")
    whole.set_title("wake-up at 20 uA, step to 4 mA 2 us after en", fontsize=9)
    near = (t_us > STEP * 1e6 - 0.05) & (t_us < STEP * 1e6 + 0.6)
    step.plot(t_us[near], data["vout"][near], lw=0.8, label="vout")
    flag_axis = step.twinx()
    flag_axis.plot(t_us[near], data["flag"][near], lw=0.6, color="tab:red", label="flag")
    flag_axis.set_ylabel("flag (V)")
    step.set_xlabel("time (us)")
    step.set_title("load step", fontsize=9)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
