import numpy as np
import pytest

from model import power_blocks as pb

VIN = 1.8
UNIT = (100e-6, 0.14, 0.09)
APS = (8e-3, 0.2, 0.05)
SOFT = dict(delay=60e-9, tau=50e-9, slew=0.9e6, knee=0.17)
EN_CROSS = 100.05e-9
ON_DELAY = 1.5e-9
OFF_DELAY = 0.3e-9


def unit_sweep():
    vout = np.arange(0.9, VIN - 0.03 + 1e-9, 0.01)
    vin = np.full_like(vout, VIN)
    unit = pb.headroom_current(vin - vout, *UNIT)
    leak = np.full_like(vout, 1e-6)
    return {"unit_vin_v": vin, "unit_vout_v": vout, "unit_a": unit, "unit_q_a": 0.3 * unit,
            "pair_up_a": 1.2 * unit + leak, "pair_dn_a": 1.0 * unit + leak, "pair_off_a": leak}


def output_capacitor(farads=200e-12):
    frequency = np.array([1e6, 1e7])
    return {"cout_hz": frequency, "cout_admittance_s": -2 * np.pi * frequency * farads}


def unit_step():
    time = np.arange(0.0, 1.2e-6, 5e-12)
    on = np.interp(time, [0.6e-6, 0.6001e-6, 1.1e-6, 1.1001e-6], [0.0, VIN, VIN, 0.0])
    on_cross, off_cross = 0.6e-6 + 50e-12, 1.1e-6 + 50e-12
    # exponential edges whose half-way points fall at the chosen delays
    tau_on, tau_off = 0.4e-9, 0.1e-9
    start = on_cross + ON_DELAY - tau_on * np.log(2)
    stop = off_cross + OFF_DELAY - tau_off * np.log(2)
    current = 1 - np.exp(-np.maximum(time - start, 0.0) / tau_on)
    current *= np.exp(-np.maximum(time - stop, 0.0) / tau_off)
    return {"step_time_s": time, "step_vin_v": np.full_like(time, VIN), "step_on_v": on,
            "step_a": 100e-6 * current}


def aps_sweep(chatter_until=1.45e-6, bottom=0.8):
    time = np.arange(0.0, 2.4e-6, 1e-9)
    vout = np.interp(time, [0, 1.2e-6, 1.205e-6, 1.4e-6, 2.4e-6], [1.2, 1.2, 1.14, 1.14, bottom])
    vin = np.full_like(time, VIN)
    fired = time > 1.205e-6
    chattering = fired & (time < chatter_until) & (np.floor(time / 10e-9) % 2 == 0)
    gate = np.where(fired & ~chattering, 0.0, VIN)
    current = np.where(gate < 0.1 * VIN, pb.headroom_current(vin - vout, *APS), 0.0)
    # a decaying kick after the last release, which the selection must leave out
    kick = np.where(time > chatter_until, 0.05 * np.exp(-(time - chatter_until) / 30e-9), 0.0)
    return {"aps_time_s": time, "aps_vin_v": vin, "aps_vout_v": vout, "aps_a": current * (1 + kick),
            "aps_gate_v": gate}


def soft_start():
    time = np.arange(0.0, 3.2e-6, 1e-9)
    en = np.interp(time, [0, 100e-9, 100.1e-9], [0.0, 0.0, VIN])
    vref = np.full_like(time, 0.6)
    ss = pb.soft_start_curve(time - EN_CROSS, 0.6, SOFT["delay"], SOFT["tau"], SOFT["slew"], SOFT["knee"])
    return {"ss_time_s": time, "ss_vin_v": np.full_like(time, VIN), "ss_en_v": en, "ss_vref_v": vref,
            "ss_v": ss}


def synthetic():
    data = {}
    for part in (unit_sweep(), output_capacitor(), unit_step(), aps_sweep(), soft_start()):
        data.update(part)
    return data


@pytest.fixture(scope="module")
def fitted():
    return pb.fit(synthetic())


# wrdata files

def test_wrdata_columns_by_name():
    text = " time  a_v  b_a\n 0.0 1.0 2e-3\n 1e-9 1.5 -4e-3\n"
    columns = pb.parse_wrdata(text)
    assert list(columns) == ["time", "a_v", "b_a"]
    assert columns["b_a"] == pytest.approx([2e-3, -4e-3])


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (" time a_v\n", "no data rows"),
    (" time a_v\n 0.0 1.0\n 1e-9\n", "line 3 has 1 fields"),
    (" time a_v\n 0.0 nan?\n", "line 2 is not numeric"),
])
def test_garbled_wrdata_raises(text, message):
    with pytest.raises(ValueError, match=message.replace("?", r"\?")):
        pb.parse_wrdata(text)


class FakeRun:
    def __init__(self, folder, drop=None):
        self.folder, self.drop = str(folder), drop
        self.header, self.netlist, self.vdd, self.root = "* header", "* netlist", VIN, "/root"

    def fail(self, message):
        raise SystemExit(message)

    def ngspice(self, name, deck):
        for file_name, _, keys in pb.FILES[name]:
            names = ["scale"] + [key for key in keys if key != self.drop]
            rows = [" ".join(f"{index + column:.3e}" for column in range(len(names))) for index in range(3)]
            with open(f"{self.folder}/{file_name}", "w") as handle:
                handle.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")
        return "", 0.0


def test_measure_reads_every_vector(tmp_path):
    data = pb.measure(FakeRun(tmp_path), jobs=2)
    expected = {key for keys in pb.GROUPS.values() for key in keys}
    assert set(data) == expected
    assert data["step_time_s"] == pytest.approx([0, 1, 2])
    assert data["step_vin_v"] == pytest.approx([1, 2, 3])


def test_measure_fails_on_a_missing_vector(tmp_path):
    with pytest.raises(SystemExit, match="power_aps.txt has no aps_gate_v"):
        pb.measure(FakeRun(tmp_path, drop="aps_gate_v"), jobs=1)


def test_decks_keep_the_supply_parameter():
    run = FakeRun("/tmp")
    run.vdd = 1.5
    texts = pb.decks(run)
    assert "dc vsweep 0.9 1.4700 0.01" in texts["power_statics"]
    assert "2.4u 0.6000)" in texts["power_aps"]
    assert "vsup sup 0 {vdd}" in texts["power_soft_start"]
    run.vdd = 1.95
    assert "2.4u 0.9500)" in pb.decks(run)["power_aps"]


# crossings

def test_crossing_interpolates_both_directions():
    time = np.linspace(0.0, 10.0, 11)
    ramp = np.concatenate([time[:6], 10 - time[6:]])
    assert pb.crossing(time, ramp, 3.5, rising=True) == pytest.approx(3.5)
    assert pb.crossing(time, ramp, 3.5, rising=False) == pytest.approx(6.5)
    with pytest.raises(ValueError, match="no rising crossing"):
        pb.crossing(time, ramp, 3.5, rising=True, after=4.0)


# unit sweep and output capacitor

def test_headroom_fit_recovers_the_equation():
    headroom = np.linspace(0.03, 0.9, 88)
    params = pb.fit_headroom(headroom, pb.headroom_current(headroom, *UNIT), "unit")
    assert params["unit_sat_a"] == pytest.approx(UNIT[0], rel=1e-3)
    assert params["unit_knee_v"] == pytest.approx(UNIT[1], rel=1e-3)
    assert params["unit_slope_per_v"] == pytest.approx(UNIT[2], rel=1e-2)
    assert params["unit_fit_error_pct"] < 0.01


def test_headroom_fit_reports_its_error():
    headroom = np.linspace(0.03, 0.9, 88)
    current = pb.headroom_current(headroom, *UNIT) * (1 + 0.03 * (headroom < 0.05))
    assert 2.0 < pb.fit_headroom(headroom, current, "unit")["unit_fit_error_pct"] < 3.5


def test_headroom_fit_refuses_a_negative_current():
    headroom = np.linspace(0.03, 0.9, 88)
    with pytest.raises(ValueError, match="positive"):
        pb.fit_headroom(headroom, -pb.headroom_current(headroom, *UNIT), "unit")


def test_static_parameters(fitted):
    assert fitted["unit_sat_a"] == pytest.approx(UNIT[0], rel=1e-3)
    assert fitted["quarter_ratio"] == pytest.approx(0.3, rel=1e-4)
    # the off array's leakage is taken out of both pair devices
    assert fitted["pair_ratio"] == pytest.approx(1.1, rel=1e-4)
    assert fitted["c_out_f"] == pytest.approx(200e-12, rel=1e-6)


# unit step

def test_unit_delays_on_their_own_edges(fitted):
    assert fitted["unit_on_delay_s"] == pytest.approx(ON_DELAY, rel=0.01)
    assert fitted["unit_off_delay_s"] == pytest.approx(OFF_DELAY, rel=0.01)


def test_unit_step_needs_a_switching_current():
    data = unit_step()
    data["step_a"] = data["step_a"] + 50e-6
    with pytest.raises(ValueError, match="does not switch"):
        pb.fit_unit_step(data)


# aps sweep

def test_aps_segment_skips_the_chatter_and_its_kick():
    headroom, current = pb.aps_segment(aps_sweep())
    assert headroom.min() >= VIN - 1.14
    assert current == pytest.approx(pb.headroom_current(headroom, *APS), rel=1e-3)


def test_aps_fit(fitted):
    assert fitted["aps_sat_a"] * np.tanh(0.8 / fitted["aps_knee_v"]) * (1 + 0.8 * fitted["aps_slope_per_v"]) \
        == pytest.approx(pb.headroom_current(0.8, *APS), rel=1e-3)
    assert fitted["aps_fit_error_pct"] < 0.1


def test_aps_that_never_settles_is_refused():
    with pytest.raises(ValueError, match="less than"):
        pb.aps_segment(aps_sweep(chatter_until=2.3e-6))
    data = aps_sweep()
    data["aps_gate_v"] = np.full_like(data["aps_gate_v"], VIN)
    with pytest.raises(ValueError, match="never fired"):
        pb.aps_segment(data)


# soft start

def test_soft_start_equation_shape():
    time = np.array([0.0, SOFT["delay"], 300e-9, 301e-9, 3e-6])
    value = pb.soft_start_curve(time, 0.6, SOFT["delay"], SOFT["tau"], SOFT["slew"], SOFT["knee"])
    assert value[:2] == pytest.approx([0.0, 0.0], abs=1e-12)
    # in the middle of the ramp it rises at the slew rate, seen through the lag
    slope = (value[3] - value[2]) / 1e-9
    lag = 1 - np.exp(-(300e-9 - SOFT["delay"]) / SOFT["tau"])
    assert slope == pytest.approx(SOFT["slew"] * lag, rel=0.05)
    assert value[4] == pytest.approx(0.6, abs=1e-6)


def test_soft_start_with_a_sharp_knee_is_a_lagged_ramp():
    # with a small knee the follower slews at full rate, so vref_ss is a ramp through one RC
    delay, tau, slew = SOFT["delay"], SOFT["tau"], SOFT["slew"]
    time = delay + np.array([tau, 5 * tau])
    value = pb.soft_start_curve(time, 0.6, delay, tau, slew, 0.01)
    assert value[0] == pytest.approx(slew * tau * np.exp(-1), rel=1e-3)
    assert value[1] == pytest.approx(slew * tau * (4 + np.exp(-5)), rel=1e-3)


def test_soft_start_fit_from_en(fitted):
    assert fitted["ss_delay_s"] == pytest.approx(SOFT["delay"], rel=0.01)
    assert fitted["ss_tau_s"] == pytest.approx(SOFT["tau"], rel=0.02)
    assert fitted["ss_slew_v_per_s"] == pytest.approx(SOFT["slew"], rel=0.01)
    assert fitted["ss_knee_v"] == pytest.approx(SOFT["knee"], rel=0.01)
    assert fitted["ss_fit_error_mv"] < 0.05


def test_soft_start_run_too_short():
    data = soft_start()
    keep = data["ss_time_s"] < 2.5e-6
    with pytest.raises(ValueError, match="ends before"):
        pb.fit_soft_start({key: value[keep] for key, value in data.items()})


# input checks

def test_missing_key_raises():
    data = synthetic()
    del data["pair_dn_a"]
    with pytest.raises(ValueError, match="unit sweep: missing pair_dn_a"):
        pb.fit(data)


def test_wrong_length_raises():
    data = synthetic()
    data["aps_a"] = data["aps_a"][:-1]
    with pytest.raises(ValueError, match="aps sweep: the arrays differ in length"):
        pb.fit(data)


def test_nan_raises():
    data = synthetic()
    data["ss_v"][1000] = np.nan
    with pytest.raises(ValueError, match="ss_v is not finite"):
        pb.fit(data)


def test_implausible_value_raises():
    data = synthetic()
    data.update(output_capacitor(2e-9))
    with pytest.raises(ValueError, match="c_out_f"):
        pb.fit(data)


def test_admittance_sign_is_checked():
    data = synthetic()
    data["cout_admittance_s"] = -data["cout_admittance_s"]
    with pytest.raises(ValueError, match="c_out_f"):
        pb.fit(data)
