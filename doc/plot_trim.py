#!/usr/bin/env python3
"""Plot the tester's trim sweep (code, vout_v, flag), as recorded by make sweep.

Usage: python3 doc/plot_trim.py bench/sweep.csv doc/trim_sweep.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from trim.procedure import choose_code, read_sweep  # noqa: E402


def main(source, target):
    sweep = read_sweep(source)
    chosen = choose_code(sweep)
    figure, axis = plt.subplots(figsize=(5, 2.6), dpi=100)
    axis.step(sweep.code, sweep.flag, where="mid")
    axis.axvline(chosen, color="tab:red", lw=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("flag")
    axis.set_title(f"tester sweep at 1.150 V, code {chosen} chosen", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
