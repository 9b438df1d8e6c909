"""Power path and soft start of the real-number model: block runs at the corner and their fits."""

import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import curve_fit, minimize

HOLD_V = 1.2
SWEEP_BOTTOM_V = 0.9
SWEEP_MARGIN_V = 0.03
SWEEP_STEP_V = 0.01
APS_START_V = 1.14
APS_HEADROOM_V = 1.0
APS_FLOOR_V = 0.6
APS_GATE_OFF = 0.1
APS_SETTLE_S = 200e-9
APS_MIN_SPAN_V = 0.1
SS_WINDOW_S = 3e-6
SS_GRID_S = 1e-9
SS_SCALE = np.array([1e-7, 1e-7, 1e6, 0.1])
SS_MINIMAX_ITERATIONS = 4000
LEVEL_WINDOW_S = 20e-9

SUPPLY = """
vsup sup 0 {vdd}
rsup sup sup_l 0.2
lsup sup_l vin 1n
vrefs refs 0 0.6
rref refs vref 1k
"""

# the regulator's other 63 drivers and the assist bias diode load vgl and ib_ast
BIAS_LOADS = """
xast ib_ast ib_ast vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload vin load_out vgl 0 vin
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 power_array
vload load_out 0 1.2
"""

OFF_CODE = " ".join(["0"] * 64)

STATICS = """power path, dc sweeps and output capacitor
{header}
{netlist}
{supply}
ven en 0 {{vdd}}
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias
xast ib_ast ib_ast vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* units on, each through its own ammeter
vsweep vout 0 1.2
xunit vin unit_out vgl vin 0 power_unit
vunit unit_out vout 0
xunitq vin unitq_out vgl vin 0 power_unit_q
vunitq unitq_out vout 0

* every unit off: p_up alone, p_dn alone, neither
xup vin up_out vgl vin vin {off} 0 power_array
vup up_out vout 0
xdn vin dn_out vgl 0 0 {off} 0 power_array
vdn dn_out vout 0
xnone vin none_out vgl 0 vin {off} 0 power_array
vnone none_out vout 0

* output capacitor of ldo_top
vcap cap 0 dc 1.2 ac 1
{cout}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep {bottom} {top} {step}
let unit_vin_v = v(vin)
let unit_vout_v = v(vout)
let unit_a = i(vunit)
let unit_q_a = i(vunitq)
let pair_up_a = i(vup)
let pair_dn_a = i(vdn)
let pair_off_a = i(vnone)
wrdata power_statics_dc.txt unit_vin_v unit_vout_v unit_a unit_q_a pair_up_a pair_dn_a pair_off_a
ac dec 1 1meg 10meg
let cout_hz = real(frequency)
let cout_admittance_s = imag(i(vcap))
wrdata power_statics_ac.txt cout_hz cout_admittance_s
.endc
.end
"""

UNIT_STEP = """unit turn-on and turn-off, vout held
{header}
{netlist}
{supply}
ven en 0 pwl(0 0 200n 0 200.1n {{vdd}})
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias
{loads}
von on_s 0 pwl(0 0 0.6u 0 0.6001u {{vdd}} 1.1u {{vdd}} 1.1001u 0)
ron on_s on 50
xunit vin unit_out vgl on 0 power_unit
vunit unit_out 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(on) i(vunit)
tran 10p 1.2u 0 25p
let step_vin_v = v(vin)
let step_on_v = v(on)
let step_a = i(vunit)
wrdata power_unit_step.txt step_vin_v step_on_v step_a
.endc
.end
"""

APS = """assist power switch against headroom, fired
{header}
{netlist}
{supply}
vsupa supa 0 {{vdd}}
rsupa supa supa_l 0.2
lsupa supa_l vina 1n
rrefss refs vref_ss 1k
xcss vref_ss 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias

* enabled, armed, code 16
ven en 0 pwl(0 0 200n 0 200.1n {{vdd}})
varm arm 0 pwl(0 0 0.8u 0 0.8001u {{vdd}})
vtest test 0 0
vt4 trim4 0 {{vdd}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout at 1.2 V until armed, then below the threshold and down at about 0.3 V/us
vhold vout 0 pwl(0 1.2 1.2u 1.2 1.205u {start} 1.4u {start} 2.4u {bottom})

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include {root}/ip/assist_core.spice

* The supply inductors ring lightly damped at each switching of the APS, and the trapezoidal rule
* kept that ringing as a 2 ns sawtooth of 3 % on the current. Gear damps it.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) i(vhold) v(xcore.aps_g)
tran 1n 2.4u 0 2n
let aps_vin_v = v(vin)
let aps_vout_v = v(vout)
let aps_a = i(vhold)
let aps_gate_v = v(xcore.aps_g)
wrdata power_aps.txt aps_vin_v aps_vout_v aps_a aps_gate_v
.endc
.end
"""

SOFT_START = """soft start from en rising
{header}
{netlist}
{supply}
ven en_s 0 pwl(0 0 100n 0 100.1n {{vdd}})
ren en_s en 50
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias
xss vin vref en vgl vref_ss 0 soft_start
cw_vref_ss vref_ss 0 20f
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(en) v(vref) v(vref_ss)
tran 1n 3.2u 0 2n
let ss_vin_v = v(vin)
let ss_en_v = v(en)
let ss_vref_v = v(vref)
let ss_v = v(vref_ss)
wrdata power_soft_start.txt ss_vin_v ss_en_v ss_vref_v ss_v
.endc
.end
"""

# file, the key its scale column goes to (none for a sweep whose scale is also a vector), its vectors
FILES = {
    "power_statics": [
        ("power_statics_dc.txt", None,
         ["unit_vin_v", "unit_vout_v", "unit_a", "unit_q_a", "pair_up_a", "pair_dn_a", "pair_off_a"]),
        ("power_statics_ac.txt", None, ["cout_hz", "cout_admittance_s"]),
    ],
    "power_unit_step": [("power_unit_step.txt", "step_time_s", ["step_vin_v", "step_on_v", "step_a"])],
    "power_aps": [("power_aps.txt", "aps_time_s", ["aps_vin_v", "aps_vout_v", "aps_a", "aps_gate_v"])],
    "power_soft_start": [("power_soft_start.txt", "ss_time_s", ["ss_vin_v", "ss_en_v", "ss_vref_v", "ss_v"])],
}

GROUPS = {
    "unit sweep": ["unit_vin_v", "unit_vout_v", "unit_a", "unit_q_a", "pair_up_a", "pair_dn_a", "pair_off_a"],
    "output capacitor": ["cout_hz", "cout_admittance_s"],
    "unit step": ["step_time_s", "step_vin_v", "step_on_v", "step_a"],
    "aps sweep": ["aps_time_s", "aps_vin_v", "aps_vout_v", "aps_a", "aps_gate_v"],
    "soft start": ["ss_time_s", "ss_vin_v", "ss_en_v", "ss_vref_v", "ss_v"],
}

MIN_POINTS = {"unit sweep": 10, "output capacitor": 1, "unit step": 100, "aps sweep": 50, "soft start": 100}

# plausible ranges, wide enough for every corner and mismatch sample
RANGES = {
    "c_out_f": (100e-12, 400e-12),
    "unit_sat_a": (20e-6, 500e-6),
    "unit_knee_v": (0.01, 2.0),
    "unit_slope_per_v": (-1.0, 2.0),
    "quarter_ratio": (0.15, 0.4),
    "pair_ratio": (0.5, 2.0),
    "unit_on_delay_s": (1e-12, 50e-9),
    "unit_off_delay_s": (1e-12, 50e-9),
    "aps_sat_a": (1e-3, 50e-3),
    "aps_knee_v": (0.01, 2.0),
    "aps_slope_per_v": (-1.0, 2.0),
    "ss_delay_s": (1e-9, 1e-6),
    "ss_tau_s": (1e-9, 1e-6),
    "ss_slew_v_per_s": (0.1e6, 10e6),
    "ss_knee_v": (0.01, 1.0),
}


def cout_lines():
    return "\n".join(f"xcout{index} cap 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100" for index in range(10))


def aps_bottom_v(vdd):
    return max(vdd - APS_HEADROOM_V, APS_FLOOR_V)


def decks(run):
    common = dict(header=run.header, netlist=run.netlist, supply=SUPPLY)
    return {
        "power_statics": STATICS.format(**common, off=OFF_CODE, cout=cout_lines(), bottom=SWEEP_BOTTOM_V,
                                        top=f"{run.vdd - SWEEP_MARGIN_V:.4f}", step=SWEEP_STEP_V),
        "power_unit_step": UNIT_STEP.format(**common, loads=BIAS_LOADS),
        "power_aps": APS.format(**common, root=run.root, start=APS_START_V,
                                bottom=f"{aps_bottom_v(run.vdd):.4f}"),
        "power_soft_start": SOFT_START.format(**common, loads=BIAS_LOADS),
    }


def parse_wrdata(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"line {number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"line {number} is not numeric") from None
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_outputs(run, name):
    data = {}
    for file_name, scale_key, keys in FILES[name]:
        try:
            with open(os.path.join(run.folder, file_name)) as handle:
                columns = parse_wrdata(handle.read())
        except (OSError, ValueError) as error:
            run.fail(f"{name}: cannot read {file_name}: {error}")
        missing = [key for key in keys if key not in columns]
        if missing:
            run.fail(f"{name}: {file_name} has no {', '.join(missing)}")
        if scale_key:
            data[scale_key] = next(iter(columns.values()))
        data.update({key: columns[key] for key in keys})
    return data


def measure(run, jobs):
    texts = decks(run)

    # a file left by an earlier run must not stand in for one that a deck failed to write
    for name in texts:
        for file_name, _, _ in FILES[name]:
            path = os.path.join(run.folder, file_name)
            if os.path.exists(path):
                os.remove(path)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run.ngspice, name, text) for name, text in texts.items()]
        for future in futures:
            future.result()
    data = {}
    for name in texts:
        data.update(read_outputs(run, name))
    return data


def crossing(time, signal, level, rising, after=-math.inf):
    """Time of the first crossing of level in the given direction after a time, interpolated."""
    above = signal >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    if not len(edges):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = edges[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return float(np.mean(signal[inside]))


def headroom_current(headroom, saturation, knee, slope):
    return saturation * np.tanh(headroom / knee) * (1 + slope * headroom)


def fit_headroom(headroom, current, name):
    """unit or aps: I(h) = sat * tanh(h / knee) * (1 + slope * h), and the worst error in percent."""
    if np.any(current <= 0):
        raise ValueError(f"{name}: the current must be positive at every headroom")
    start = (float(np.max(current)), float(np.median(headroom)) / 4, 0.0)
    try:
        (saturation, knee, slope), _ = curve_fit(
            headroom_current, headroom, current, p0=start,
            bounds=([0.0, 1e-3, -5.0], [np.inf, 10.0, 10.0]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"{name}: the headroom fit failed: {error}") from None
    error_pct = 100 * np.max(np.abs(headroom_current(headroom, saturation, knee, slope) / current - 1))
    return {f"{name}_sat_a": saturation, f"{name}_knee_v": knee, f"{name}_slope_per_v": slope,
            f"{name}_fit_error_pct": error_pct}


def fit_statics(data):
    vout = data["unit_vout_v"]
    if np.any(np.diff(vout) <= 0):
        raise ValueError("unit sweep: vout must rise from point to point")
    if not vout[0] <= HOLD_V <= vout[-1]:
        raise ValueError(f"unit sweep: vout does not span {HOLD_V} V")
    unit = data["unit_a"]
    params = fit_headroom(data["unit_vin_v"] - vout, unit, "unit")

    def at_hold(key):
        return float(np.interp(HOLD_V, vout, data[key]))

    unit_hold = at_hold("unit_a")
    off = at_hold("pair_off_a")
    pair_up = at_hold("pair_up_a") - off
    pair_dn = at_hold("pair_dn_a") - off
    params["quarter_ratio"] = at_hold("unit_q_a") / unit_hold
    params["pair_ratio"] = (pair_up + pair_dn) / 2 / unit_hold

    capacitance = -data["cout_admittance_s"] / (2 * np.pi * data["cout_hz"])
    params["c_out_f"] = float(np.mean(capacitance))
    return params


def fit_unit_step(data):
    """On and off delays from the on input through half vin to the current through its half-way level."""
    time, on, current = data["step_time_s"], data["step_on_v"], data["step_a"]
    threshold = on - 0.5 * data["step_vin_v"]
    on_in = crossing(time, threshold, 0.0, rising=True)
    off_in = crossing(time, threshold, 0.0, rising=False, after=on_in)
    on_level = window_mean(time, current, off_in - LEVEL_WINDOW_S, off_in)
    before = window_mean(time, current, on_in - LEVEL_WINDOW_S, on_in)
    after = window_mean(time, current, time[-1] - LEVEL_WINDOW_S, time[-1])
    if on_level <= 0 or abs(before) > 0.05 * on_level or abs(after) > 0.05 * on_level:
        raise ValueError("unit step: the current does not switch between zero and a positive level")
    on_out = crossing(time, current, 0.5 * (before + on_level), rising=True, after=on_in)
    off_out = crossing(time, current, 0.5 * (on_level + after), rising=False, after=off_in)
    return {"unit_on_delay_s": on_out - on_in, "unit_off_delay_s": off_out - off_in}


def aps_segment(data):
    """Samples of the slow sweep taken once the APS gate has stayed low.

    Near the threshold the gate still switches on and off, and each switching kicks vgl_aps,
    which takes about 200 ns to recover. Every sample up to APS_SETTLE_S after the gate was
    last above APS_GATE_OFF of vin is therefore left out.
    """
    time, vout, gate, vin = data["aps_time_s"], data["aps_vout_v"], data["aps_gate_v"], data["aps_vin_v"]
    on = gate < APS_GATE_OFF * vin
    if not on.any():
        raise ValueError("aps sweep: the APS never fired")
    released = np.flatnonzero(~on)
    start = time[released[-1]] + APS_SETTLE_S if len(released) else time[0]
    keep = (time >= start) & (vout < APS_START_V - 1e-3)
    headroom = vin[keep] - vout[keep]
    if keep.sum() < MIN_POINTS["aps sweep"] or np.ptp(headroom) < APS_MIN_SPAN_V:
        raise ValueError(f"aps sweep: the APS stayed on over less than {APS_MIN_SPAN_V} V of headroom")
    return headroom, data["aps_a"][keep]


def fit_aps(data):
    headroom, current = aps_segment(data)
    return fit_headroom(headroom, current, "aps")


def soft_start_curve(time, vref, delay, tau, slew, knee):
    """vref_ss at a time from en rising; see fit_soft_start."""
    elapsed = np.maximum(time - delay, 0.0)
    lagged = elapsed - tau * (1 - np.exp(-elapsed / tau))
    return vref - knee * np.arcsinh(np.sinh(vref / knee) * np.exp(-slew * lagged / knee))


def fit_soft_start(data):
    """Soft start, with t from en crossing half vin and vref at the soft start's input:

        u = max(t - ss_delay_s, 0)
        r = u - ss_tau_s * (1 - exp(-u / ss_tau_s))
        vref_ss = vref - ss_knee_v * asinh(sinh(vref / ss_knee_v) * exp(-ss_slew_v_per_s * r / ss_knee_v))

    vref_ss is 0 until ss_delay_s. The follower then slews at ss_slew_v_per_s, seen through the
    output RC as the lag ss_tau_s, and the slew eases off as tanh((vref - vref_ss) / ss_knee_v),
    so vref_ss settles on vref with the time constant ss_knee_v / ss_slew_v_per_s.
    """
    time, vin = data["ss_time_s"], data["ss_vin_v"]
    start = crossing(time, data["ss_en_v"] - 0.5 * vin, 0.0, rising=True)
    if time[-1] < start + SS_WINDOW_S:
        raise ValueError(f"soft start: the run ends before {SS_WINDOW_S:.3g} s after en")
    grid = np.arange(0.0, SS_WINDOW_S + SS_GRID_S / 2, SS_GRID_S)
    waveform = np.interp(grid + start, time, data["ss_v"])
    vref = window_mean(time, data["ss_vref_v"], start, start + SS_WINDOW_S)
    if not 0.3 < vref < 0.9:
        raise ValueError(f"soft start: vref of {vref:.3f} V is not a 0.6 V reference")

    def curve(t, delay, tau, slew, knee):
        return soft_start_curve(t, vref, delay, tau, slew, knee)

    try:
        start_point, _ = curve_fit(
            curve, grid, waveform, p0=(50e-9, 50e-9, 1e6, 0.15),
            bounds=([0.0, 1e-10, 1e4, 0.005], [2e-6, 2e-6, 1e8, 2.0]), x_scale=SS_SCALE, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"soft start: the fit failed: {error}") from None

    # The end-delay bypass cuts the follower's last approach short at ff, which a least-squares
    # fit spreads into a 4.7 mV peak. Refining for the worst error brings it to 3.8 mV.
    def worst(scaled):
        params = scaled * SS_SCALE
        if np.any(params[1:] <= 0):
            return np.inf
        with np.errstate(over="ignore", invalid="ignore"):
            value = np.max(np.abs(curve(grid, *params) - waveform))
        return value if np.isfinite(value) else np.inf

    refined = minimize(worst, start_point / SS_SCALE, method="Nelder-Mead",
                       options={"maxiter": SS_MINIMAX_ITERATIONS, "xatol": 1e-6, "fatol": 1e-7})
    best = refined.x * SS_SCALE if refined.fun < worst(start_point / SS_SCALE) else start_point
    delay, tau, slew, knee = best
    return {"ss_delay_s": delay, "ss_tau_s": tau, "ss_slew_v_per_s": slew, "ss_knee_v": knee,
            "ss_fit_error_mv": 1e3 * worst(best / SS_SCALE)}


def check_inputs(data):
    for group, keys in GROUPS.items():
        missing = [key for key in keys if key not in data]
        if missing:
            raise ValueError(f"{group}: missing {', '.join(missing)}")
        arrays = [np.asarray(data[key], dtype=float) for key in keys]
        lengths = {len(array) for array in arrays}
        if len(lengths) != 1:
            raise ValueError(f"{group}: the arrays differ in length ({sorted(lengths)})")
        if lengths.pop() < MIN_POINTS[group]:
            raise ValueError(f"{group}: fewer than {MIN_POINTS[group]} points")
        for key, array in zip(keys, arrays):
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{group}: {key} is not finite everywhere")
    for key in ("step_time_s", "aps_time_s", "ss_time_s"):
        if np.any(np.diff(data[key]) <= 0):
            raise ValueError(f"{key} must rise from sample to sample")


def fit(data):
    check_inputs(data)
    data = {key: np.asarray(value, dtype=float) for key, value in data.items()}
    params = {}
    params.update(fit_statics(data))
    params.update(fit_unit_step(data))
    params.update(fit_aps(data))
    params.update(fit_soft_start(data))
    for name, (low, high) in RANGES.items():
        if not low <= params[name] <= high:
            raise ValueError(f"{name} = {params[name]:.4g} is outside {low:.4g} to {high:.4g}")
    return {name: float(value) for name, value in params.items()}


if __name__ == "__main__":
    import sys
    import time as clock

    sys.path.insert(0, os.getcwd())
    from bench.command import Inputs

    run = Inputs("model_bench")
    began = clock.monotonic()
    measured = measure(run, jobs=3)
    wall = clock.monotonic() - began
    try:
        fitted = fit(measured)
    except ValueError as error:
        run.fail(str(error))
    for name, value in fitted.items():
        print(f"{name} = {value:.6g}")
    print(f"measure_wall_s = {wall:.1f}")
