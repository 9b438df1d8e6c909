"""Long load sequences on the fitted model, for make model.

Each corner's model bench run leaves params.txt and fit.json in its run folder. The model
then runs a seeded sequence of load steps between 20 uA and 4 mA with edges of 1 to 10 ns,
dwelling 2 to 5 us at each level, for at least 100 us after the wake-up. A rising step is
judged as the transient bench judges the single one, by the undershoot from the mean over
the 200 ns before it, and by the lowest vout. A falling step (the 4 mA to 20 uA release) is
judged by its peak and by the time until vout is back within 1.2 V +/- 24 mV for good, or
counted as unrecovered if the dwell ends first. The last 500 ns of each dwell must lie
within 1.2 V +/- 24 mV and be 40 mV wide or less.
"""

import argparse
import json
import os
import sys

import numpy as np

from measure.waveform import count_rising, window_mean
from model.run import ModelError, build, simulate

EN_S = 200e-9
FIRST_STEP_S = 2.2e-6
SPAN_S = 100e-6
LIGHT_A = 20e-6
HEAVY_A = 4e-3
NOMINAL_V = 1.2
CENTRE_V = 0.024
WIDTH_V = 0.040
SETTLE_S = 500e-9


def sequence(seed):
    """Load points and the steps as (time, edge, rising)."""
    rng = np.random.default_rng(seed)
    points = [(0.0, 0.0), (EN_S, 0.0), (EN_S + 0.1e-9, LIGHT_A)]
    steps = []
    time, level = FIRST_STEP_S, LIGHT_A
    while time < FIRST_STEP_S + SPAN_S:
        edge = rng.uniform(1e-9, 10e-9)
        target = HEAVY_A if level == LIGHT_A else LIGHT_A
        points += [(time, level), (time + edge, target)]
        steps.append((time, edge, target == HEAVY_A))
        level = target
        time += edge + rng.uniform(2e-6, 5e-6)
    return points, steps, time


def judge(data, steps, stop):
    t, vout, flag = data["time"], data["vout"], data["flag"]
    ends = [start for start, _, _ in steps[1:]] + [min(stop, t[-1])]
    undershoots, lows, peaks, recoveries = [], [], [], []
    unrecovered, unsettled, fires = 0, 0, 0
    for (start, edge, rising), end in zip(steps, ends):
        before = window_mean(t, vout, start - 200e-9, start)
        during = (t >= start) & (t < end)
        if rising:
            undershoots.append(before - vout[during].min())
            lows.append(vout[during].min())
        else:
            peaks.append(vout[during].max())
            outside = np.flatnonzero(np.abs(vout[during] - NOMINAL_V) > CENTRE_V)
            if outside.size and outside[-1] == during.sum() - 1:
                unrecovered += 1
            elif outside.size:
                recoveries.append(t[during][outside[-1]] - start)
        tail = (t >= end - SETTLE_S) & (t < end)
        low, high = vout[tail].min(), vout[tail].max()
        if abs(0.5 * (low + high) - NOMINAL_V) > CENTRE_V or high - low > WIDTH_V:
            unsettled += 1
        fires += count_rising(t, flag, 0.5, start + edge + 1e-6, end)
    return {"steps": len(steps), "undershoot_max_mv": max(undershoots) * 1e3, "vout_min_v": min(lows),
            "vout_peak_v": max(peaks), "release_unrecovered": unrecovered,
            "release_recovery_max_us": max(recoveries) * 1e6 if recoveries else float("nan"),
            "unsettled_dwells": unsettled, "late_assist_fires": fires}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sequences")
    parser.add_argument("runs", help="folder holding CORNER/, the signoff sim --out of each corner's model bench")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args(argv)

    root = os.getcwd()
    status = 0
    for corner in args.corners.split(","):
        folder = os.path.join(args.runs, corner, "spec", "model", corner)
        try:
            with open(os.path.join(folder, "fit.json")) as handle:
                vdd = json.load(handle)["vdd"]
            binary = build(root, folder)
            points, steps, stop = sequence(args.seed)
            data = simulate(binary, folder, "sequence", os.path.join(folder, "params.txt"), vdd, points, stop,
                            EN_S, sample_s=1e-9)
        except (OSError, KeyError, ValueError, ModelError) as error:
            print(f"sequences: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        figures = judge(data, steps, stop)
        span = (stop - FIRST_STEP_S) * 1e6
        print(f"{corner}: {span:.1f} us of steps, " + ", ".join(
            f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
