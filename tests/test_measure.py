import numpy as np
import pytest

from measure.__main__ import main
from measure.waveform import (MeasureError, count_rising, overshoot, read_wrdata, recovery_time,
                              undershoot, wake_time, window_mean, worst_error)


def settle(t, t_en, tau):
    """vout rising from 0 towards 1.2 V after en with one time constant."""
    return np.where(t < t_en, 0.0, 1.2 * (1 - np.exp(-(t - t_en) / tau)))


def test_wake_time_of_an_exponential():
    t = np.linspace(0, 3e-6, 30001)
    vout = settle(t, 0.2e-6, 0.25e-6)
    # band edge 1.176 V is 2 % below 1.2 V: ln(50) time constants
    assert wake_time(t, vout, 0.2e-6, 3e-6) == pytest.approx(0.25e-6 * np.log(50), rel=1e-3)


def test_wake_time_takes_the_last_entry():
    t = np.linspace(0, 3e-6, 30001)
    vout = np.full_like(t, 1.2)
    vout[t < 0.5e-6] = 0.0
    vout[(t > 1.0e-6) & (t < 1.5e-6)] = 1.25
    assert wake_time(t, vout, 0.2e-6, 3e-6) == pytest.approx(1.3e-6, abs=2e-10)


def test_wake_time_fails_outside_the_band():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        wake_time(t, np.full_like(t, 1.1), 0.2e-6, 3e-6)


def dip(t, t_step, depth, width):
    return 1.2 - depth * np.exp(-(((t - t_step - 4 * width) / width) ** 2))


def test_undershoot_of_a_known_dip():
    t = np.linspace(0, 4e-6, 40001)
    vout = dip(t, 3e-6, 0.1, 20e-9)
    assert undershoot(t, vout, 3e-6) == pytest.approx(0.1, rel=1e-3)


def test_undershoot_uses_the_mean_before_the_step():
    t = np.linspace(0, 4e-6, 40001)
    vout = dip(t, 3e-6, 0.1, 20e-9) + np.where(t < 3e-6, 0.01 * np.sin(2 * np.pi * t / 20e-9), 0)
    assert undershoot(t, vout, 3e-6) == pytest.approx(0.1, rel=2e-3)


def limit_cycle(t, low=1.19, high=1.21, period=100e-9):
    """A triangle between low and high."""
    phase = (t % period) / period
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def test_recovery_of_a_known_settling():
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 3e-6) & (t < 3.9e-6)] = 1.15
    assert recovery_time(t, vout, 3e-6) == pytest.approx(0.9e-6, abs=2e-10)


def test_recovery_counts_an_overshoot_above_the_band():
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 3e-6) & (t < 3.4e-6)] = 1.15
    vout[(t > 3.4e-6) & (t < 4.2e-6)] = 1.26
    assert recovery_time(t, vout, 3e-6) == pytest.approx(1.2e-6, abs=2e-10)


def test_recovery_counts_ringing_above_the_assist_threshold():
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 3e-6) & (t < 3.1e-6)] = 1.15
    vout[(t > 4.0e-6) & (t < 4.6e-6)] = 1.17
    assert recovery_time(t, vout, 3e-6) == pytest.approx(1.6e-6, abs=2e-10)


@pytest.mark.parametrize("final", [(1.30, 1.32), (1.10, 1.12), (1.15, 1.25)])
def test_recovery_fails_when_the_run_ends_unsettled(final):
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 3e-6) & (t < 3.2e-6)] = 1.15
    late = t > 5.2e-6
    vout[late] = limit_cycle(t[late], *final)
    with pytest.raises(MeasureError):
        recovery_time(t, vout, 3e-6)


def test_recovery_needs_a_band_after_the_step():
    t = np.linspace(0, 6e-6, 601)
    with pytest.raises(MeasureError):
        recovery_time(t, limit_cycle(t), 5.8e-6)


def test_overshoot_of_a_known_peak():
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 3.3e-6) & (t < 3.31e-6)] = 1.245
    assert overshoot(t, vout, 3e-6) == pytest.approx(0.045, abs=1e-9)


def test_overshoot_ignores_the_wake_up():
    t = np.linspace(0, 6e-6, 60001)
    vout = limit_cycle(t)
    vout[(t > 1e-6) & (t < 1.1e-6)] = 1.4
    assert overshoot(t, vout, 3e-6) == pytest.approx(0.010, abs=1e-6)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1e-9, 1e-6])
    v = np.array([0.0, 2.0, 2.0])
    assert window_mean(t, v, 0.0, 1e-6) == pytest.approx(2.0 - 1e-9 / 1e-6, rel=1e-6)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5e-6, 2e-6)


@pytest.mark.parametrize("means", [[1.205, 1.19], [1.19, 1.205]])
def test_worst_error_in_either_order(means):
    assert worst_error(means) == pytest.approx(0.010)


def test_count_rising_in_window():
    t = np.linspace(0, 1e-6, 10001)
    x = np.where((t % 100e-9) < 10e-9, 1.8, 0.0)
    assert count_rising(t, x, 0.9, 0.25e-6, 0.75e-6) == 5


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "a.dat", " time v(vout) v(flag)\n 0 1.2 0\n 1e-9 1.1 1.8\n")
    data = read_wrdata(path, ["v(vout)", "v(flag)"])
    assert list(data["v(vout)"]) == [1.2, 1.1]


@pytest.mark.parametrize("text", ["", " time vout flag\n 0 1.2 0\n 1e-9 1.x 0\n",
                                  " time vout flag\n 0 1.2 0\n 1e-9 1.2\n",
                                  " time vout\n 0 1.2\n 1e-9 1.2\n"])
def test_garbled_or_missing_data_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "a.dat", text), ["vout", "flag"])


def test_cli_transient(tmp_path, capsys):
    t = np.linspace(0, 6e-6, 60001)
    vout = np.minimum(settle(t, 0.2e-6, 0.25e-6), dip(t, 3e-6, 0.1, 20e-9))
    flag = np.where((t > 3.01e-6) & (t < 3.012e-6), 1.8, 0.0)
    rows = "\n".join(f"{a:.9e} {b:.6f} {c:.3f}" for a, b, c in zip(t, vout, flag))
    path = write(tmp_path / "transient.dat", " time vout flag\n" + rows + "\n")
    assert main(["--data", path, "--vdd", "1.8", "transient", "--en", "0.2u", "--step", "3u"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["undershoot_mv"]) == pytest.approx(100.0, abs=0.1)
    assert float(figures["wake_us"]) == pytest.approx(0.25 * np.log(50), rel=1e-3)
    assert float(figures["overshoot_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["recovery_us"]) > 0.08
    assert figures["assist_fires"] == "1"


def test_cli_missing_file(tmp_path):
    assert main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.8", "transient",
                 "--en", "0.2u", "--step", "3u"]) == 1


def test_cli_prints_what_it_can_before_failing(tmp_path, capsys):
    t = np.linspace(0, 6e-6, 60001)
    vout = np.where(t < 0.5e-6, 0.0, 1.4)
    vout = np.minimum(vout, dip(t, 3e-6, 0.1, 20e-9) + 0.2)
    rows = "\n".join(f"{a:.9e} {b:.6f} 0" for a, b in zip(t, vout))
    path = write(tmp_path / "transient.dat", " time vout flag\n" + rows + "\n")
    assert main(["--data", path, "--vdd", "1.8", "transient", "--en", "0.2u", "--step", "3u"]) == 1
    captured = capsys.readouterr()
    assert "wake_us" not in captured.out
    assert "undershoot_mv = 100.0" in captured.out
    assert "wake_us: vout is outside the band" in captured.err
