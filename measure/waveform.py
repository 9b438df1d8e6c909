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


def recovery_time(t, vout, flag, t_step, flag_level, level=1.19):
    """From the step to the first time vout reaches level after the last assist firing."""
    fired = crossings(t, flag, flag_level, rising=True)
    fired = fired[fired >= t_step]
    start = fired[-1] if fired.size else t_step
    later = t >= start
    reached = crossings(t[later], vout[later], level, rising=True)
    if reached.size == 0:
        if np.all(vout[later] >= level):
            return float(start - t_step)
        raise MeasureError(f"vout never reaches {level} V after the last assist firing")
    return float(reached[0] - t_step)


def count_rising(t, x, level, t0, t1):
    _window(t, t0, t1)
    edges = crossings(t, x, level, rising=True)
    return int(np.count_nonzero((edges >= t0) & (edges <= t1)))


def worst_error(means, nominal=VOUT_NOMINAL):
    """The largest distance of any window mean from nominal."""
    if not len(means):
        raise MeasureError("no window to judge")
    return float(np.max(np.abs(np.asarray(means) - nominal)))
