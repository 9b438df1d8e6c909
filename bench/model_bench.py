#!/usr/bin/env python3
"""Model bench: fit the real-number model from block runs at this corner, then run it.

The block runs go through this run's header and netlist, so the fit belongs to the corner.
The fitted parameters are written to params.txt (what the SystemVerilog model reads) and
fit.json (every parameter and fit error) in the run folder. The model then runs the
transient bench's stimulus, and the trim yield is drawn from the threshold spread that the
comparator's own seeded mismatch runs gave.
"""

import json
import os
import sys

sys.path.insert(0, os.getcwd())
from bench.command import Inputs  # noqa: E402
from measure.waveform import (MeasureError, count_rising, final_band, overshoot, recovery_time,  # noqa: E402
                              undershoot, wake_time)
from model import comparator_blocks, power_blocks, trim_yield  # noqa: E402
from model.run import ModelError, build, simulate, step_load, write_parameters  # noqa: E402

EN_S = 200e-9
STEP_S = 2.2e-6
STOP_S = 5.2e-6
JOBS = int(os.environ.get("MODEL_JOBS", "3"))


def fit_blocks(run):
    parameters = {}
    for blocks in (power_blocks, comparator_blocks):
        data = blocks.measure(run, JOBS)
        try:
            parameters.update(blocks.fit(data))
        except ValueError as error:
            run.fail(f"{blocks.__name__}: {error}")
    with open(os.path.join(run.folder, "fit.json"), "w") as handle:
        json.dump({"corner": run.corner, "vdd": run.vdd, "parameters": parameters}, handle, indent=1)
    return parameters


def transient(run, parameters):
    path = os.path.join(run.folder, "params.txt")
    write_parameters(path, parameters)
    binary = build(run.root, run.folder)
    data = simulate(binary, run.folder, "transient", path, run.vdd, step_load(EN_S, step_s=STEP_S), STOP_S, EN_S)
    t, vout, flag = data["time"], data["vout"], data["flag"]

    # undershoot is the row; the rest is printed when the run gives it
    print(f"undershoot_mv = {undershoot(t, vout, STEP_S) * 1e3:.3f}")
    figures = [("overshoot_mv", lambda: overshoot(t, vout, STEP_S) * 1e3),
               ("wake_us", lambda: wake_time(t, vout, EN_S, STEP_S) * 1e6),
               ("final_mean_v", lambda: final_band(t, vout)[2]),
               ("final_width_mv", lambda: (final_band(t, vout)[1] - final_band(t, vout)[0]) * 1e3),
               ("recovery_us", lambda: recovery_time(t, vout, STEP_S) * 1e6),
               ("assist_fires", lambda: count_rising(t, flag, 0.5, STEP_S, t[-1]))]
    for name, figure in figures:
        try:
            print(f"{name} = {figure():.4g}")
        except MeasureError as error:
            print(f"model: {name} not measured: {error}")


def main():
    run = Inputs("model_bench")
    parameters = fit_blocks(run)
    try:
        transient(run, parameters)
    except (ModelError, MeasureError) as error:
        run.fail(str(error))

    share, errors = trim_yield.draw(parameters)
    print(f"trim_yield_pct = {share:.1f}")
    print(f"trim_worst_mv = {errors[errors < 1].max() * 1e3:.3f}")
    print(f"trim_out_of_range = {int((errors >= 1).sum())}")
    print(f"threshold_sigma_mv = {parameters['spread_sigma_mv']:.3f}")

    for name, scale, unit in [("c_out_f", 1e12, "pf"), ("unit_sat_a", 1e6, "ua"), ("aps_sat_a", 1e3, "ma"),
                              ("dz_lag_s", 1e9, "ns"), ("dz_delay_s", 1e9, "ns"), ("ast_fire_s", 1e9, "ns"),
                              ("ast_release_s", 1e9, "ns"), ("ast_refire_s", 1e9, "ns"), ("ast_mid_v", 1e3, "mv"),
                              ("ast_step_v", 1e3, "mv")]:
        print(f"{name.rsplit('_', 1)[0]}_{unit} = {parameters[name] * scale:.4g}")


if __name__ == "__main__":
    main()
