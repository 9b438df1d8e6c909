import math

import numpy as np
import pytest

from model import comparator_blocks as blocks
from model.comparator_blocks import MeasureError

NS = 1e-9
HALF = 0.9


def clock_wave(stop, step=0.01 * NS):
    """The dz_delay clock as a waveform: 100 ps edges, falling through half vin at 20.05 ns + k 20 ns."""
    starts = np.arange(10 * NS, stop, 10 * NS)
    corners = np.concatenate([[0.0], np.ravel(np.column_stack([starts, starts + 0.1 * NS]))])
    levels = np.concatenate([[0.0], np.ravel([[0.0, 1.8] if index % 2 == 0 else [1.8, 0.0]
                                              for index in range(len(starts))])])
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners, levels)


def sigmoid_step(time, at, low, high, width=0.05 * NS):
    return low + (high - low) / (1 + np.exp(np.clip(-(time - at) / width, -60, 60)))


# wrdata files

def test_read_table_names_the_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep  v(flag)\n 1.20  0.0\n 1.19  1.8\n")
    table = blocks.read_table(str(path), ["vout", "flag"])
    assert list(table["vout"]) == [1.20, 1.19]
    assert list(table["flag"]) == [0.0, 1.8]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep  v(flag)\n 1.20  0.0\n",
    " v-sweep  v(flag)\n 1.20  0.0\n 1.19\n",
    " v-sweep\n 1.20\n 1.19\n",
    " v-sweep  v(flag)\n 1.20  0.0\n 1.19  nan\n",
    " v-sweep  v(flag)\n 1.20  0.0\n garbled line\n",
])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        blocks.read_table(str(path), ["vout", "flag"])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.read_table(str(tmp_path / "none.dat"), ["vout", "flag"])


def test_printed_value_reads_its_own_line():
    log = "Doing analysis at TEMP = 27.000000\nladder_current = 9.999576e-07\nladder_current_b = 5\n"
    assert blocks.printed_value(log, "ladder_current") == pytest.approx(9.999576e-07)


@pytest.mark.parametrize("log", ["", "ladder_current_b = 5\n", "ladder_current = garbled\n",
                                 "ladder_current = nan\n"])
def test_printed_value_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(MeasureError, match="ladder_current"):
        blocks.printed_value(log, "ladder_current")


# crossings

def test_crossings_by_direction():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.sin(2 * np.pi * time / 400e-9)
    assert blocks.crossings(time, signal, 0.5, True) == pytest.approx([33.333e-9, 433.333e-9, 833.333e-9],
                                                                      abs=0.01 * NS)
    assert blocks.crossings(time, signal, 0.5, False) == pytest.approx([166.667e-9, 566.667e-9, 966.667e-9],
                                                                       abs=0.01 * NS)
    assert blocks.first_crossing(time, signal, 0.5, True, after=100e-9) == pytest.approx(433.333e-9, abs=0.01 * NS)
    assert blocks.first_crossing(time, signal, 2.0, True) is None


def test_sweep_trip_on_a_falling_sweep():
    vout = np.round(np.arange(1.160, 1.140, -0.0002), 5)
    flag = np.where(vout < 1.1501, 1.8, 0.0)
    assert blocks.sweep_trip(vout, flag, HALF) == pytest.approx(1.1501, abs=1e-6)


def test_sweep_trip_without_a_clean_crossing_is_nan():
    vout = np.arange(1.160, 1.140, -0.0002)
    assert math.isnan(blocks.sweep_trip(vout, np.zeros_like(vout), HALF))
    assert math.isnan(blocks.sweep_trip(vout, np.full_like(vout, 1.8), HALF))
    assert math.isnan(blocks.sweep_trip(vout[::-1], np.where(vout[::-1] < 1.15, 1.8, 0.0), HALF))


def test_ramp_trip_reads_the_ramp_at_the_marker():
    time = np.linspace(0, 52e-6, 52001)
    ramp = np.where(time < 2e-6, 1.17, 1.17 - 500.0 * (time - 2e-6))
    marker = sigmoid_step(time, 20e-6, 0.0, 1.0, width=2 * NS)
    assert blocks.ramp_trip(time, ramp, marker, 0.5, 1e-6) == pytest.approx(1.17 - 500.0 * 18e-6, abs=2e-6)


def test_ramp_trip_is_nan_when_fired_early_or_never():
    time = np.linspace(0, 52e-6, 52001)
    ramp = 1.17 - 500.0 * time
    assert math.isnan(blocks.ramp_trip(time, ramp, sigmoid_step(time, 0.5e-6, 0, 1), 0.5, 1e-6))
    assert math.isnan(blocks.ramp_trip(time, ramp, np.zeros_like(time), 0.5, 1e-6))


# dead-zone waveforms

def test_ramp_decision_brackets_the_deciding_edge():
    time, clock = clock_wave(1000 * NS)
    vout = 1.205 + 6.25e3 * time
    # above sets 1.4 ns after the edge at 620.05 ns
    above = sigmoid_step(time, 621.45 * NS, 0.0, 1.8)
    times, levels = blocks.ramp_decision(time, vout, clock, above, HALF, 200 * NS, 900 * NS)
    assert times == pytest.approx([600.05 * NS, 620.05 * NS], abs=0.02 * NS)
    assert levels == pytest.approx(1.205 + 6.25e3 * times, abs=1e-7)


def test_ramp_decision_without_a_single_set_raises():
    time, clock = clock_wave(1000 * NS)
    vout = 1.205 + 6.25e3 * time
    with pytest.raises(MeasureError, match="never set"):
        blocks.ramp_decision(time, vout, clock, np.zeros_like(time), HALF, 0.0, 900 * NS)
    toggled = sigmoid_step(time, 621.45 * NS, 0.0, 1.8) - sigmoid_step(time, 681.45 * NS, 0.0, 1.8)
    with pytest.raises(MeasureError, match="cleared again"):
        blocks.ramp_decision(time, vout, clock, toggled, HALF, 200 * NS, 900 * NS)


def first_order(time, steps, tau, levels):
    signal = np.full_like(time, levels[0])
    for step, before, after in zip(steps, levels[:-1], levels[1:]):
        late = time >= step
        signal[late] += (after - before) * (1 - np.exp(-(time[late] - step) / tau))
    return signal


def test_step_samples_and_lag_fit_recover_a_first_order_lag():
    time, clock = clock_wave(1400 * NS)
    steps = [318.05 * NS, 514.05 * NS, 710.05 * NS, 906.05 * NS, 1102.05 * NS]
    differential = first_order(time, steps, 22 * NS, [-0.06, -0.04, -0.06, -0.04, -0.06, -0.04])
    edges = blocks.crossings(time, clock, HALF, False)
    elapsed, response = blocks.step_samples(time, differential, edges, steps)
    # samples are read 0.1 ns ahead of each edge
    assert elapsed.min() == pytest.approx(1.9 * NS, abs=0.02 * NS)
    assert response == pytest.approx(1 - np.exp(-elapsed / (22 * NS)), abs=2e-3)
    assert blocks.fit_lag(elapsed, response) == pytest.approx(22 * NS, rel=0.01)


def test_step_samples_refuse_a_missing_response():
    time, clock = clock_wave(600 * NS)
    edges = blocks.crossings(time, clock, HALF, False)
    with pytest.raises(MeasureError, match="no response"):
        blocks.step_samples(time, np.full_like(time, -0.05), edges, [318.05 * NS])
    with pytest.raises(MeasureError, match="too few"):
        blocks.step_samples(time, np.full_like(time, -0.05), edges, [318.05 * NS, 330 * NS])


@pytest.mark.parametrize("tau", [5e-9, 23e-9, 80e-9])
def test_fit_lag_recovers_tau(tau):
    elapsed = np.arange(2, 200, 4) * NS
    assert blocks.fit_lag(elapsed, 1 - np.exp(-elapsed / tau)) == pytest.approx(tau, rel=1e-3)


def test_decision_hits_tell_the_target_edge_from_the_next():
    time, clock = clock_wave(700 * NS)
    target = 420.05 * NS
    on_time = sigmoid_step(time, target + 1.4 * NS, 0, 1.8)
    late = sigmoid_step(time, target + 21.4 * NS, 0, 1.8)
    steps, targets = [target - 10 * NS], [target]
    assert blocks.decision_hits(time, clock, on_time, HALF, steps, targets) == pytest.approx([1.0])
    assert blocks.decision_hits(time, clock, late, HALF, steps, targets) == pytest.approx([0.0])
    with pytest.raises(MeasureError, match="never set"):
        blocks.decision_hits(time, clock, np.zeros_like(time), HALF, steps, targets)
    with pytest.raises(MeasureError, match="already set"):
        blocks.decision_hits(time, clock, np.full_like(time, 1.8), HALF, steps, targets)


def test_edge_delays_by_direction():
    time, clock = clock_wave(700 * NS)
    rising = sigmoid_step(time, 621.35 * NS, 0, 1.8)
    falling = sigmoid_step(time, 621.25 * NS, 1.8, 0)
    assert blocks.edge_delays(time, clock, rising, HALF, [620.05 * NS], True) == pytest.approx([1.3 * NS], abs=0.01 * NS)
    assert blocks.edge_delays(time, clock, falling, HALF, [620.05 * NS], False) == pytest.approx([1.2 * NS],
                                                                                                 abs=0.01 * NS)
    with pytest.raises(MeasureError, match="did not change"):
        blocks.edge_delays(time, clock, falling, HALF, [620.05 * NS], True)


def pwl_points(text):
    values = text[len("pwl("):-1].split()
    times = [float(value[:-1]) * NS for value in values[0::2]]
    return times, values[1::2]


def test_clock_pwl_holds_high_through_a_window():
    times, levels = pwl_points(blocks.clock_pwl(200 * NS, held=[(75 * NS, 125 * NS)]))
    falls = [time for time, before, after in zip(times[1:], levels[:-1], levels[1:]) if before != "0" and after == "0"]
    assert falls == pytest.approx([20.1 * NS, 40.1 * NS, 60.1 * NS, 140.1 * NS, 160.1 * NS, 180.1 * NS])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


class FailingRun:
    def fail(self, message):
        raise RuntimeError(message)


def test_mismatch_header_rewrites_switch_and_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n"
    text = blocks.mismatch_header(FailingRun(), header, 107)
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=107\n" in text
    with pytest.raises(RuntimeError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(FailingRun(), header.replace(".option seed=1 \n", ""), 107)


# fits

def test_ramp_level_removes_the_lag_on_either_slope():
    times = np.array([1.90e-6, 1.92e-6])
    assert blocks.ramp_level(times, np.array([1.2110, 1.2111]), 20 * NS) == pytest.approx(1.21095, abs=1e-9)
    assert blocks.ramp_level(times, np.array([1.1891, 1.1890]), 20 * NS) == pytest.approx(1.18915, abs=1e-9)


def decision_trials(tau, edge_hi, edge_lo, leads=np.arange(2, 36, 3) * NS, half_step=0.004):
    sides = np.repeat([1.0, -1.0], len(leads))
    lead = np.tile(leads, 2)
    start = np.where(sides > 0, edge_hi - half_step, edge_lo + half_step)
    end = np.where(sides > 0, edge_hi + half_step, edge_lo - half_step)
    crossing = tau * np.log((end - start) / (end - np.where(sides > 0, edge_hi, edge_lo)))
    return sides, lead, (lead > crossing).astype(float), start, end


def test_decision_lag_brackets_the_time_constant():
    tau = 20 * NS
    results = blocks.decision_lag(*decision_trials(tau, 1.211, 1.189), 1.211, 1.189)
    for estimate, shortest_hit, longest_miss in results.values():
        assert longest_miss < tau * math.log(2) < shortest_hit
        assert estimate == pytest.approx(tau, abs=1.5 * NS / math.log(2))


def test_decision_lag_refuses_trials_that_do_not_bracket_or_disagree():
    sides, lead, hit, start, end = decision_trials(20 * NS, 1.211, 1.189)
    with pytest.raises(ValueError, match="bracket"):
        blocks.decision_lag(sides, lead, np.ones_like(hit), start, end, 1.211, 1.189)
    swapped = hit.copy()
    swapped[0], swapped[-1] = 1.0, 0.0
    with pytest.raises(ValueError, match="disagree"):
        blocks.decision_lag(sides, lead, swapped, start, end, 1.211, 1.189)
    with pytest.raises(ValueError, match="does not cross"):
        blocks.decision_lag(sides, lead, hit, start, end, 1.25, 1.189)


def test_threshold_line_sign_and_residual():
    codes = np.array(blocks.TRIP_CODES, float)
    trips = 1.1512 - 0.0015 * (codes - 16)
    mid, step, residual = blocks.threshold_line(codes, trips)
    assert (mid, step, residual) == pytest.approx((1.1512, 0.0015, 0.0), abs=1e-9)
    bent = trips.copy()
    bent[-1] += 0.0004
    _, _, residual = blocks.threshold_line(codes, bent)
    centred = codes - 16
    leverage = 1 / len(codes) + (centred[-1] - centred.mean()) ** 2 / np.sum((centred - centred.mean()) ** 2)
    assert residual == pytest.approx(0.0004 * (1 - leverage), rel=1e-6)


def fire_wave(delay, gate_rising=False):
    time = np.arange(0, 20 * NS, 0.01 * NS)
    vout = np.where(time < NS, 1.2, 1.2 - 0.02e9 * (time - NS))
    crossing = NS + (1.2 - 1.1512) / 0.02e9
    gate = sigmoid_step(time, crossing + delay, 0.0, 1.8) if gate_rising else sigmoid_step(
        time, crossing + delay, 1.8, 0.0)
    return time, vout, gate


def test_crossing_delay_from_vout_to_the_gate():
    time, vout, gate = fire_wave(5 * NS)
    assert blocks.crossing_delay(time, vout, gate, 1.1512, HALF, False, False) == pytest.approx(5 * NS, abs=0.01 * NS)
    time, vout, gate = fire_wave(5 * NS, gate_rising=True)
    with pytest.raises(ValueError, match="never crosses"):
        blocks.crossing_delay(time, vout, gate, 1.1512, HALF, False, False)


def spread_samples(count=12, seed=3):
    generator = np.random.default_rng(seed)
    test27 = 1.1505 + 0.010 * generator.standard_normal(count)
    return test27, test27 - 0.002 + 0.0003 * generator.standard_normal(count), \
        test27 + 0.002 + 0.0003 * generator.standard_normal(count)


def test_spread_statistics_match_the_sample_moments():
    test27, cold, hot = spread_samples()
    mean, covariance, sigma, count = blocks.spread_statistics(test27, cold, hot)
    assert count == 12
    vectors = np.column_stack([test27 - 1.150, cold - test27, hot - test27])
    assert mean == pytest.approx(vectors.mean(axis=0))
    assert covariance == pytest.approx(np.cov(vectors.T))
    assert sigma == pytest.approx(np.std(test27, ddof=1))
    assert mean[1] < 0 < mean[2]


def test_spread_statistics_drop_samples_without_a_value_and_need_eight():
    test27, cold, hot = spread_samples()
    cold[[2, 5]] = np.nan
    mean, _, _, count = blocks.spread_statistics(test27, cold, hot)
    assert count == 10
    keep = np.isfinite(cold)
    assert mean[1] == pytest.approx(np.mean(cold[keep] - test27[keep]))
    hot[[0, 1, 3]] = np.nan
    with pytest.raises(ValueError, match="only 7"):
        blocks.spread_statistics(test27, cold, hot)


def refire_wave(release, refire):
    """vout falls at 20 mV/ns from 1.2 V, rises at 45 mV/ns from 1.10 V to 1.25 V and falls again; the
    gate falls 5 ns after the first crossing of 1.1512 V, rises release after the upward one and falls
    refire after the second fall."""
    time = np.arange(0, 40 * NS, 0.01 * NS)
    turn_low = 5 * NS
    turn_high = turn_low + 0.15 / 0.045e9
    vout = np.where(time < turn_low, 1.2 - 0.02e9 * time,
                    np.where(time < turn_high, 1.1 + 0.045e9 * (time - turn_low), 1.25 - 0.02e9 * (time - turn_high)))
    first = (1.2 - 1.1512) / 0.02e9
    rising = turn_low + (1.1512 - 1.1) / 0.045e9
    second = turn_high + (1.25 - 1.1512) / 0.02e9
    width = 0.05 * NS
    gate = (sigmoid_step(time, first + 5 * NS, 1.8, 0.0)
            + sigmoid_step(time, rising + release - width * math.log(9), 0.0, 1.8)
            + sigmoid_step(time, second + refire, 1.8, 0.0) - 1.8)
    return time, vout, gate


def test_refire_delay_and_gap():
    time, vout, gate = refire_wave(2.2 * NS, 1.5 * NS)
    delay, gap = blocks.refire_delay(time, vout, gate, 1.1512, 1.8)
    assert delay == pytest.approx(1.5 * NS, abs=0.02 * NS)
    second = 5 * NS + 0.15 / 0.045e9 + (1.25 - 1.1512) / 0.02e9
    rising = 5 * NS + (1.1512 - 1.1) / 0.045e9
    assert gap == pytest.approx(second - rising - 2.2 * NS, abs=0.02 * NS)


def test_refire_needs_a_release_before_the_second_fall():
    time, vout, gate = refire_wave(2.2 * NS, 1.5 * NS)
    gate = np.minimum(gate, 1.0)
    with pytest.raises(ValueError, match="not released"):
        blocks.refire_delay(time, vout, gate, 1.1512, 1.8)


def test_refire_needs_a_second_fall():
    time, vout, gate = refire_wave(2.2 * NS, 1.5 * NS)
    with pytest.raises(ValueError, match="fall again"):
        blocks.refire_delay(time, np.minimum(vout, 1.2) * 0 + 1.2, gate, 1.1512, 1.8)


def synthetic_data():
    codes = np.array(blocks.TRIP_CODES, float)
    elapsed = np.arange(2, 200, 4) * NS
    fire_time, fire_vout, fire_gate = fire_wave(5 * NS)
    release_time = np.arange(0, 40 * NS, 0.01 * NS)
    release_vout = np.where(release_time < 10 * NS, 1.2 - 0.02e9 * release_time,
                            1.0 + 0.045e9 * (release_time - 10 * NS))
    rising = 10 * NS + (1.1512 - 1.0) / 0.045e9
    # the sigmoid passes 0.9 of its swing ln(9) widths after its centre
    release_gate = sigmoid_step(release_time, rising + 2.2 * NS - 0.05 * NS * math.log(9), 0.0, 1.8)
    refire_time, refire_vout, refire_gate = refire_wave(2.2 * NS, 1.5 * NS)
    test27, cold, hot = spread_samples()
    data = {
        "ladder_vout_v": [1.2], "ladder_current_a": [1.0e-6],
        "dz_step_elapsed_s": elapsed, "dz_step_response": 1 - np.exp(-elapsed / (20 * NS)),
        "dz_ramp_hi_s": [1.90e-6, 1.92e-6], "dz_ramp_hi_v": [1.2110, 1.2111],
        "dz_ramp_lo_s": [3.90e-6, 3.92e-6], "dz_ramp_lo_v": [1.1891, 1.1890],
        "dz_delay_s": np.array([1.3, 1.2, 1.4, 1.25]) * NS,
        "ast_codes": codes, "ast_trips_v": 1.1512 - 0.0015 * (codes - 16),
        "fire_time_s": fire_time, "fire_vout_v": fire_vout, "fire_gate_v": fire_gate, "fire_supply_v": [1.8],
        "release_time_s": release_time, "release_vout_v": release_vout, "release_gate_v": release_gate,
        "release_supply_v": [1.8],
        "refire_time_s": refire_time, "refire_vout_v": refire_vout, "refire_gate_v": refire_gate,
        "refire_supply_v": [1.8],
        "spread_test27_v": test27, "spread_armed_m40_v": cold, "spread_armed_85_v": hot,
    }
    keys = ("dz_decide_side", "dz_decide_lead_s", "dz_decide_hit", "dz_decide_from_v", "dz_decide_to_v")
    data.update(zip(keys, decision_trials(20 * NS, 1.21095, 1.18915)))
    return {key: np.asarray(value, float) for key, value in data.items()}


def test_fit_on_synthetic_blocks():
    parameters = blocks.fit(synthetic_data())
    expected = {"ladder_r_ohm": 1.2e6, "dz_lag_s": 20e-9, "dz_hi_v": 1.21095, "dz_lo_v": 1.18915,
                "dz_delay_s": 1.4e-9, "ast_mid_v": 1.1512, "ast_step_v": 0.0015, "ast_step_error_mv": 0.0,
                "ast_fire_s": 5e-9, "ast_release_s": 2.2e-9, "ast_refire_s": 1.5e-9}
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3, abs=1e-6 if name.endswith("_mv") else 1e-12), name
    assert parameters["dz_lag_decision_s"] == pytest.approx(20e-9, abs=2.2e-9)
    names = [f"spread_mean_{index}" for index in range(3)]
    names += [f"spread_cov_{row}{column}" for row in range(3) for column in range(row, 3)]
    assert all(name in parameters for name in names + ["spread_sigma_mv"])
    assert parameters["spread_samples"] == 12
    assert parameters["spread_cov_00"] == pytest.approx((parameters["spread_sigma_mv"] * 1e-3) ** 2)
    assert all(isinstance(value, float) for value in parameters.values())


@pytest.mark.parametrize("key", sorted(synthetic_data()))
def test_fit_names_a_missing_input(key):
    data = synthetic_data()
    del data[key]
    with pytest.raises(ValueError, match=key):
        blocks.fit(data)


@pytest.mark.parametrize("key", ["dz_delay_s", "ast_trips_v", "dz_ramp_hi_v", "ladder_current_a",
                                 "dz_decide_hit", "release_gate_v"])
def test_fit_refuses_a_wrong_length(key):
    data = synthetic_data()
    data[key] = data[key][:-1]
    with pytest.raises(ValueError, match=key):
        blocks.fit(data)


@pytest.mark.parametrize("key", ["dz_step_response", "ast_trips_v", "fire_vout_v", "dz_delay_s"])
def test_fit_refuses_a_value_that_is_not_a_number(key):
    data = synthetic_data()
    data[key][1] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        blocks.fit(data)


@pytest.mark.parametrize("key, value, name", [
    ("ladder_current_a", [1e-9], "ladder_r_ohm"),
    ("dz_ramp_hi_v", [1.3, 1.3001], "dz_hi_v"),
    ("dz_delay_s", [1e-9, 1e-9, 1e-9, 50e-9], "dz_delay_s"),
    ("fire_supply_v", [5.0], "fire_supply_v"),
])
def test_fit_refuses_an_implausible_value(key, value, name):
    data = synthetic_data()
    data[key] = np.array(value)
    with pytest.raises(ValueError, match=name):
        blocks.fit(data)


def test_fit_refuses_a_threshold_that_rises_with_the_code():
    data = synthetic_data()
    data["ast_trips_v"] = 1.1512 + 0.0015 * (data["ast_codes"] - 16)
    with pytest.raises(ValueError, match="ast_step_v"):
        blocks.fit(data)
