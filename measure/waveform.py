import numpy as np

VOUT_NOMINAL = 1.2


class MeasureError(ValueError):
    pass


def _plain(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_wrdata(path, names):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not header:
        raise MeasureError(f"{path}: empty file")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not time")
    try:
        data = np.array([[float(x) for x in line.split()] for line in body.splitlines() if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected rows of {len(header)} values")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time does not rise or a value is not finite")
    columns = {_plain(name): data[:, index] for index, name in enumerate(header)}
    result = {"time": columns["time"]}
    for name in names:
        if _plain(name) not in columns:
            raise MeasureError(f"{path}: no column {name}")
        result[name] = columns[_plain(name)]
    return result


def _window(t, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.3e} to {t1:.3e} s lies outside the run")


def window_mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], with the ends interpolated."""
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    above = v >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = t[edges], t[edges + 1], v[edges], v[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wake_time(t, vout, t_en, t_end, band=0.024):
    """From en to the entry into the band after which vout stays there until t_end."""
    _window(t, t_en, t_end)
    span = (t >= t_en) & (t <= t_end)
    inside = np.abs(vout[span] - VOUT_NOMINAL) <= band
    if not inside[-1]:
        raise MeasureError("vout is outside the band at the end of the wake-up window")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return 0.0
    times = t[span]
    last = outside[-1]
    edge = VOUT_NOMINAL + band if vout[span][last] > VOUT_NOMINAL else VOUT_NOMINAL - band
    entry = times[last] + (edge - vout[span][last]) * (times[last + 1] - times[last]) / (
        vout[span][last + 1] - vout[span][last])
    return float(entry - t_en)


def undershoot(t, vout, t_step, before=200e-9):
    """Mean over the window before the step less the minimum after it."""
    mean = window_mean(t, vout, t_step - before, t_step)
    return mean - float(np.min(vout[t >= t_step]))


def final_band(t, vout, settle=500e-9):
    """Lowest, highest and mean vout over the last settle seconds of the run."""
    t1 = float(t[-1])
    t0 = t1 - settle
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    values = np.concatenate(([np.interp(t0, t, vout)], vout[inside], [vout[-1]]))
    return float(values.min()), float(values.max()), window_mean(t, vout, t0, t1)


def settled_band(t, vout, settle=500e-9, centre=0.024, width=0.040):
    """The final band, which counts as settled only if its mean lies within centre
    of 1.2 V and it is no wider than width."""
    low, high, mean = final_band(t, vout, settle)
    if abs(mean - VOUT_NOMINAL) > centre:
        raise MeasureError(f"vout has not settled: its mean over the last {settle * 1e9:.0f} ns "
                           f"is {mean:.4f} V")
    if high - low > width:
        raise MeasureError(f"vout has not settled: it spans {(high - low) * 1e3:.1f} mV over the "
                           f"last {settle * 1e9:.0f} ns")
    return low, high


def recovery_time(t, vout, t_step, settle=500e-9):
    """From the step to the last time vout is outside its settled band, on either side."""
    low, high = settled_band(t, vout, settle)
    _window(t, t_step, t[-1] - settle)
    after = np.flatnonzero(t >= t_step)
    outside = after[(vout[after] < low) | (vout[after] > high)]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = low if vout[last] < low else high
    v0, v1 = vout[last], vout[last + 1]
    t_in = t[last] + (edge - v0) * (t[last + 1] - t[last]) / (v1 - v0) if v1 != v0 else t[last + 1]
    return float(t_in - t_step)


def overshoot(t, vout, t_step):
    """Peak of vout after the step less 1.2 V."""
    _window(t, t_step, t[-1])
    return float(np.max(vout[t >= t_step])) - VOUT_NOMINAL


def count_rising(t, x, level, t0, t1):
    _window(t, t0, t1)
    edges = crossings(t, x, level, rising=True)
    return int(np.count_nonzero((edges >= t0) & (edges <= t1)))


def worst_error(means, nominal=VOUT_NOMINAL):
    """The largest distance of any window mean from nominal."""
    if not len(means):
        raise MeasureError("no window to judge")
    return float(np.max(np.abs(np.asarray(means) - nominal)))
