import os

import numpy as np
import pytest

from model import run, sequences, trim_yield

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# plausible parameters for the typical corner, for the model's own tests only
TYPICAL = {
    "c_out_f": 200e-12, "unit_sat_a": 103e-6, "unit_knee_v": 0.15, "unit_slope_per_v": 0.05,
    "quarter_ratio": 0.25, "pair_ratio": 1.0, "unit_on_delay_s": 0.3e-9, "unit_off_delay_s": 0.3e-9,
    "aps_sat_a": 9e-3, "aps_knee_v": 0.2, "aps_slope_per_v": 0.05, "ss_delay_s": 50e-9, "ss_tau_s": 55e-9,
    "ss_slew_v_per_s": 0.885e6, "ss_knee_v": 0.165, "ladder_r_ohm": 1.2e6, "dz_hi_v": 1.21, "dz_lo_v": 1.19, "dz_lag_s": 5e-9,
    "dz_delay_s": 2e-9, "ast_mid_v": 1.15, "ast_step_v": 1.5e-3, "ast_fire_s": 5e-9, "ast_release_s": 2e-9,
    "ast_refire_s": 1.5e-9,
}


def spread(mean, sigmas):
    parameters = {"ast_step_v": 1.5e-3}
    for index, value in enumerate(mean):
        parameters[f"spread_mean_{index}"] = value
    for row in range(3):
        for column in range(row, 3):
            parameters[f"spread_cov_{row}{column}"] = sigmas[row] ** 2 if row == column else 0.0
    return parameters


# trim draws
def test_trimmed_code_centres_the_threshold():
    for offset in np.linspace(-0.02, 0.02, 41):
        code = trim_yield.trimmed_code(1.150 + offset, 1.5e-3)
        trimmed = 1.150 + offset - 1.5e-3 * (code - 16)
        assert abs(trimmed - 1.150) <= 0.75e-3 + 1e-9


def test_trimmed_code_direction():
    # a threshold above the target needs a higher code, which lowers it
    assert trim_yield.trimmed_code(1.160, 1.5e-3) > 16
    assert trim_yield.trimmed_code(1.140, 1.5e-3) < 16


def test_yield_of_a_spread_that_the_trim_covers():
    share, errors = trim_yield.draw(spread([0.0, 0.0, 0.0], [0.005, 1e-6, 1e-6]))
    assert share == 100.0
    assert errors.max() <= 0.75e-3 + 5e-6


def test_yield_falls_with_drift():
    # with a 2.75 mV drift, two thirds of the quantisation step stay within 3 mV
    share, _ = trim_yield.draw(spread([0.0, 0.00275, 0.0], [0.005, 1e-6, 1e-6]))
    assert 55 < share < 78
    share, _ = trim_yield.draw(spread([0.0, 0.005, 0.0], [0.005, 1e-6, 1e-6]))
    assert share == 0.0


def test_out_of_range_draws_fail():
    # 40 mV of offset exceeds 16 steps of 1.5 mV, so about half the draws have no code
    share, errors = trim_yield.draw(spread([0.04, 0.0, 0.0], [0.001, 1e-6, 1e-6]))
    assert share == 0.0
    assert np.isinf(errors).all()


def test_missing_spread_parameter_fails():
    parameters = spread([0.0, 0.0, 0.0], [0.008, 1e-6, 1e-6])
    del parameters["spread_cov_12"]
    with pytest.raises(KeyError):
        trim_yield.draw(parameters)


# parameter file
def test_parameter_file_lacks_a_name(tmp_path):
    incomplete = dict(TYPICAL)
    del incomplete["dz_lag_s"]
    with pytest.raises(run.ModelError, match="dz_lag_s"):
        run.write_parameters(tmp_path / "params.txt", incomplete)


# sequences
def synthetic_trace(undershoot_v, overshoot_v):
    t = np.arange(0, 12e-6, 1e-9)
    vout = np.full_like(t, 1.2)
    vout[(t > 3e-6) & (t < 3.1e-6)] -= undershoot_v
    vout[(t > 8e-6) & (t < 8.1e-6)] += overshoot_v
    return {"time": t, "vout": vout, "flag": np.zeros_like(t)}


def test_judge_reads_undershoot_and_overshoot():
    steps = [(3e-6, 2e-9, True), (8e-6, 2e-9, False)]
    figures = sequences.judge(synthetic_trace(0.1, 0.05), steps, 12e-6)
    assert figures["undershoot_max_mv"] == pytest.approx(100, abs=0.01)
    assert figures["vout_min_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["release_recovery_max_us"] == pytest.approx(0.1, abs=0.002)
    assert figures["release_unrecovered"] == 0
    assert figures["unsettled_dwells"] == 0


def test_judge_counts_a_release_that_does_not_recover():
    data = synthetic_trace(0.1, 0.05)
    data["vout"][data["time"] > 8e-6] = 1.5
    figures = sequences.judge(data, [(3e-6, 2e-9, True), (8e-6, 2e-9, False)], 12e-6)
    assert figures["release_unrecovered"] == 1
    assert figures["unsettled_dwells"] == 1


def test_judge_counts_an_unsettled_dwell():
    data = synthetic_trace(0.1, 0.05)
    data["vout"][(data["time"] > 7.7e-6) & (data["time"] < 8e-6)] = 1.26
    figures = sequences.judge(data, [(3e-6, 2e-9, True), (8e-6, 2e-9, False)], 12e-6)
    assert figures["unsettled_dwells"] == 1


def test_sequence_spans_and_alternates():
    points, steps, stop = sequences.sequence(7)
    assert stop - sequences.FIRST_STEP_S >= 100e-6
    assert [rising for _, _, rising in steps[:4]] == [True, False, True, False]
    assert all(1e-9 <= edge <= 10e-9 for _, edge, _ in steps)
    times = [time for time, _ in points]
    assert times == sorted(times)


# the model itself, in Icarus
def test_model_holds_vout_at_light_load(tmp_path):
    parameters = tmp_path / "params.txt"
    run.write_parameters(parameters, TYPICAL)
    binary = run.build(ROOT, str(tmp_path))
    data = run.simulate(binary, str(tmp_path), "light", str(parameters), 1.8,
                        [(0, 0), (200e-9, 0), (200.1e-9, 20e-6)], 2.2e-6)
    late = data["time"] > 1.8e-6
    assert abs(data["vout"][late].mean() - 1.2) < 0.024


def test_model_rejects_a_parameter_file_without_a_value(tmp_path):
    parameters = tmp_path / "params.txt"
    run.write_parameters(parameters, TYPICAL)
    text = parameters.read_text().replace("dz_lag_s", "dz_lag_seconds")
    parameters.write_text(text)
    binary = run.build(ROOT, str(tmp_path))
    with pytest.raises(run.ModelError):
        run.simulate(binary, str(tmp_path), "bad", str(parameters), 1.8, [(0, 0), (1e-6, 0)], 0.5e-6)
