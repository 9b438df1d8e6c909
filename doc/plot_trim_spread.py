#!/usr/bin/env python3
"""Plot the assist threshold before and after trim over the trim bench's mismatch samples.

Reads the command.log of every run folder CORNER_temp_T_sample_N under a trim bench's folder
(spec/trim of a signoff run), as printed by bench/trim_bench.py.

Usage: python3 doc/plot_trim_spread.py RUN/spec/trim doc/trim_spread.png "TITLE"
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FOLDER = re.compile(r"^(tt|ss|ff)_temp_(-?\d+)(?:\.0)?_sample_(\d+)$")


def read(folder):
    runs = {}
    for name in sorted(os.listdir(folder)):
        found = FOLDER.match(name)
        if not found:
            continue
        with open(os.path.join(folder, name, "command.log")) as handle:
            text = handle.read()
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        key = (found.group(1), int(found.group(2)))
        if "offset_mv" in figures and "trip_untrimmed_mv" in figures:
            runs.setdefault(key, []).append((float(figures["trip_untrimmed_mv"]), float(figures["offset_mv"])))
        else:
            runs.setdefault(key, []).append(None)
    if not runs:
        raise SystemExit(f"{folder}: no trim runs found")
    return runs


def main(source, target, title):
    runs = read(source)
    figure, (before, after) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    keys = sorted(runs, key=lambda key: (["tt", "ss", "ff"].index(key[0]), key[1]))
    for position, key in enumerate(keys):
        values = [value for value in runs[key] if value is not None]
        missing = len(runs[key]) - len(values)
        label = f"{key[0]} {key[1]} C" + (f" ({missing} no value)" if missing else "")
        before.plot([position] * len(values), [value[0] for value in values], "o", ms=3, alpha=0.6)
        after.plot([position] * len(values), [value[1] for value in values], "o", ms=3, alpha=0.6, label=label)
    for axis in (before, after):
        axis.set_xticks(range(len(keys)))
        axis.set_xticklabels([f"{key[0]}\n{key[1]} C" for key in keys], fontsize=8)
    before.set_ylabel("armed trip - 1.150 V, code 16 (mV)")
    before.set_title("before trim", fontsize=9)
    after.axhline(4, color="tab:red", lw=0.8)
    after.set_ylabel("|armed trip - 1.150 V|, trimmed (mV)")
    after.set_title("after trim, code chosen at 27 C and 1.8 V", fontsize=9)
    after.legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
