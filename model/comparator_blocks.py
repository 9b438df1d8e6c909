import concurrent.futures
import math
import os
import re
import warnings

import numpy as np

from bench.command import Inputs
from bench.trim_bench import (ARMED_HOLD_S, FIXTURE, MIDDLE_CODE, THRESHOLD_V, TRIM_TEMP, TRIM_VDD, armed_ramp,
                              header_at)

CLOCK_PERIOD_S = 20e-9
CLOCK_FIRST_FALL_S = 20.05e-9
EDGE_HI_V = 1.21
EDGE_LO_V = 1.19
TRIP_CODES = (0, 8, 16, 24, 31)
SPREAD_SEEDS = tuple(range(101, 113))
SPREAD_MIN_SAMPLES = 8

# slow part of the dead-zone ramps, in volts about each nominal edge and volts a clock
RAMP_WINDOW_V = 0.005
RAMP_FAST_V = 0.001
RAMP_SLOW_V = 0.000125

LAG_STEP_V = 0.004
LAG_LEADS_S = (2e-9, 6e-9, 10e-9, 14e-9, 18e-9)
LAG_SPACING_S = 200e-9

DECIDE_HALF_STEP_V = 0.004
DECIDE_LEADS_S = tuple(lead * 1e-9 for lead in range(2, 36, 3))
DECIDE_SPACING_S = 240e-9

DELAY_OVERDRIVE_V = 0.005
DELAY_HOLD_S = 200e-9
DELAY_SPACING_S = 240e-9



class MeasureError(ValueError):
    pass


# waveform helpers

def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            names = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {os.path.basename(path)}: {error}") from None
    if len(names) != len(columns) or values.shape[1] != len(columns) or len(values) < 2:
        raise MeasureError(f"{os.path.basename(path)} has {len(names)} columns and {len(values)} rows, "
                           f"expected the {len(columns)} columns {', '.join(columns)}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{os.path.basename(path)} holds a value that is not a number")
    return {column: values[:, index] for index, column in enumerate(columns)}


def printed_value(log, name):
    """A value that the deck printed as 'name = value'."""
    found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"no {name} in the log")
    try:
        value = float(found.group(1))
    except ValueError:
        raise MeasureError(f"{name} reads '{found.group(1)}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} reads '{found.group(1)}', not a number")
    return value


def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction."""
    above = np.asarray(signal) >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)


def first_crossing(time, signal, level, rising, after=-math.inf):
    found = crossings(time, signal, level, rising)
    found = found[found >= after]
    if not len(found):
        return None
    return float(found[0])


def sweep_trip(vout, flag, level):
    """vout at which flag first rises through level on a falling sweep; nan without a clean crossing."""
    vout, flag = np.asarray(vout, float), np.asarray(flag, float)
    if len(vout) < 2 or np.any(np.diff(vout) >= 0) or flag[0] >= level:
        return math.nan
    index = np.nonzero((flag[:-1] < level) & (flag[1:] >= level))[0]
    if not len(index):
        return math.nan
    i = index[0]
    return float(vout[i] + (vout[i + 1] - vout[i]) * (level - flag[i]) / (flag[i + 1] - flag[i]))


def ramp_trip(time, ramp, marker, level, settled):
    """The ramp's value when marker first rises through level after a settling time; nan if marker is
    already high then or never rises."""
    if np.interp(settled, time, marker) >= level:
        return math.nan
    rise = first_crossing(time, marker, level, True, settled)
    if rise is None:
        return math.nan
    return float(np.interp(rise, time, ramp))


def ramp_decision(time, vout, clock, output, level, after, until):
    """The falling clock edge that set output first after a time, and the one before it.

    Returns the two edge times and vout at each, so that the crossing is bracketed. The output must
    then stay set until the ramp turns."""
    set_time = first_crossing(time, output, level, True, after)
    if set_time is None or set_time > until:
        raise MeasureError("the output never set on the ramp")
    cleared = first_crossing(time, output, level, False, set_time)
    if cleared is not None and cleared < until:
        raise MeasureError(f"the output set at {set_time * 1e9:.1f} ns and cleared again on the same ramp")
    edges = crossings(time, clock, level, False)
    edges = edges[edges < set_time]
    if len(edges) < 2:
        raise MeasureError("no clock edge before the output set")
    times = edges[-2:]
    return times, np.interp(times, time, vout)


def step_samples(time, signal, edges, step_times, advance=0.1e-9):
    """Sampled step responses, normalised from the last sample before each step to the last before the next.

    Each response is read just before the falling clock edges, where the latch takes it."""
    taken = edges - advance
    samples = np.interp(taken, time, signal)
    elapsed, response = [], []
    bounds = list(step_times) + [time[-1]]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        before = samples[edges < start]
        inside = (edges > start) & (edges < stop)
        if not len(before) or np.count_nonzero(inside) < 3:
            raise MeasureError(f"too few clock edges about the step at {start * 1e9:.1f} ns")
        initial, final = before[-1], samples[inside][-1]
        if abs(final - initial) < 1e-6:
            raise MeasureError(f"no response to the step at {start * 1e9:.1f} ns")
        elapsed.append(taken[inside] - start)
        response.append((samples[inside] - initial) / (final - initial))
    return np.concatenate(elapsed), np.concatenate(response)


def decision_hits(time, clock, output, level, steps, targets):
    """For each step, whether output set at or before its target falling edge (1) or later (0)."""
    edges = crossings(time, clock, level, False)
    hits = []
    for step, target in zip(steps, targets):
        if np.interp(step, time, output) >= level:
            raise MeasureError(f"the output was already set at the step at {step * 1e9:.1f} ns")
        set_time = first_crossing(time, output, level, True, step)
        if set_time is None:
            raise MeasureError(f"the output never set after the step at {step * 1e9:.1f} ns")
        later = edges[edges > target + 0.5 * CLOCK_PERIOD_S]
        if not len(later):
            raise MeasureError(f"no clock edge after the target at {target * 1e9:.1f} ns")
        hits.append(1.0 if set_time < later[0] else 0.0)
    return np.array(hits)


def edge_delays(time, clock, output, level, targets, rising):
    """From each target falling clock edge to the output's change."""
    edges = crossings(time, clock, level, False)
    delays = []
    for target in targets:
        near = edges[np.abs(edges - target) < 0.25 * CLOCK_PERIOD_S]
        if len(near) != 1:
            raise MeasureError(f"no single clock edge at {target * 1e9:.1f} ns")
        change = first_crossing(time, output, level, rising, near[0])
        if change is None or change - near[0] > CLOCK_PERIOD_S:
            raise MeasureError(f"the output did not change within a clock of {target * 1e9:.1f} ns")
        delays.append(change - near[0])
    return np.array(delays)


# deck text

def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points) + ")"


def clock_pwl(stop, held=()):
    """The dz_delay clock (0 to vdd, 100 ps edges, falling at 20.05 ns + k 20 ns), high through each held window."""
    points, level = [(0.0, 0)], 0
    edge = 10e-9
    while edge < stop:
        rising = round(edge / CLOCK_PERIOD_S * 2) % 2 == 1
        if rising or not any(start <= edge <= end for start, end in held):
            new = 1 if rising else 0
            if new != level:
                points.append((edge, "{vdd}" if level else 0))
                points.append((edge + 0.1e-9, "{vdd}" if new else 0))
                level = new
        edge += CLOCK_PERIOD_S / 2
    return pwl(points)


def falling_edge(index):
    return CLOCK_FIRST_FALL_S + index * CLOCK_PERIOD_S


def trim_sources(code, level):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {level if (code >> bit) & 1 else 0}" for bit in range(5))


def deck(run, title, header, body, control):
    return (f"kouplassist-ldo model, {title}\n{header}\n{run.netlist}\n{body}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


def dead_zone_fixture(vout_source, clock_source):
    return f"""
vsup sup 0 {{vdd}}
rsup sup vin 0.2
vrefs refs 0 0.6
rref refs vref_ss 1k
cw_vref_ss vref_ss 0 20f
vclk clks 0 {clock_source}
rclk clks clk 50
cw_clk clk 0 50f
ven en 0 {{vdd}}
{trim_sources(MIDDLE_CODE, "{vdd}")}
vforce force 0 {vout_source}
rforce force vout 1
xladder vin 0 vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
xhi vin clk en tap_hi vref_ss above 0 dz_comp
xlo vin clk en vref_ss tap_lo below 0 dz_comp
cw_above above 0 30f
cw_below below 0 30f
"""


PULSE_CLOCK = "pulse(0 {vdd} 10n 100p 100p 9.9n 20n)"


def bench_fixture(run, bench):
    """The circuit of a block bench: its lines between the title and .control, with $ROOT resolved."""
    path = os.path.join(run.root, "bench", f"{bench}.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    if ".control" not in lines:
        run.fail(f"bench/{bench}.sp has no .control section")
    return "\n".join(lines[:lines.index(".control")]).replace("$ROOT", run.root)


def mismatch_header(run, text, seed):
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^\.option seed=\S*.*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        run.fail("the header has no single MC_MM_SWITCH and .option seed line to rewrite")
    return text


# block runs

class Job:
    """One corner's decks, each run through run.ngspice, with parse faults turned into bench failures."""

    def __init__(self, run):
        self.run = run

    def simulate(self, name, text, columns=None):
        log, _ = self.run.ngspice(name, text)
        if columns is None:
            return log
        try:
            return read_table(os.path.join(self.run.folder, f"{name}.dat"), columns)
        except MeasureError as error:
            self.run.fail(f"{name}: {error}")

    def checked(self, name, function, *arguments):
        try:
            return function(*arguments)
        except MeasureError as error:
            self.run.fail(f"{name}: {error}")

    def ladder(self):
        name = "comp_ladder"
        body = f"""
vsup vin 0 {{vdd}}
{trim_sources(MIDDLE_CODE, "{vdd}")}
vforce vout 0 1.2
xladder vin 0 vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
"""
        log = self.simulate(name, deck(self.run, "ladder current", self.run.header, body,
                                       "op\nlet ladder_current = -i(vforce)\nprint ladder_current"))
        current = self.checked(name, printed_value, log, "ladder_current")
        return {"ladder_vout_v": np.array([1.2]), "ladder_current_a": np.array([current])}

    def dead_zone_ramp(self):
        name = "comp_dz_ramp"
        # up from below both edges through the upper one, then down through the lower one
        slow, fast = RAMP_SLOW_V / CLOCK_PERIOD_S, RAMP_FAST_V / CLOCK_PERIOD_S
        start = EDGE_LO_V - 0.02
        points = [(0.0, start), (200e-9, start)]

        def ramp(target, rate):
            time, level = points[-1]
            points.append((time + abs(target - level) / rate, round(target, 6)))

        ramp(EDGE_HI_V - RAMP_WINDOW_V, fast)
        ramp(EDGE_HI_V + RAMP_WINDOW_V, slow)
        points.append((points[-1][0] + 100e-9, points[-1][1]))
        turn = points[-1][0]
        ramp(EDGE_LO_V + RAMP_WINDOW_V, fast)
        ramp(EDGE_LO_V - RAMP_WINDOW_V, slow)
        time = points[-1][0] + 100e-9
        points.append((time, points[-1][1]))
        body = dead_zone_fixture(pwl(points), PULSE_CLOCK)
        control = (f"option reltol=1e-4\nsave v(vout) v(clk) v(above) v(below) v(vin)\n"
                   f"tran 0.1n {time * 1e9:.1f}n\nwrdata {name}.dat v(vout) v(clk) v(above) v(below) v(vin)")
        wave = self.simulate(name, deck(self.run, "dead-zone edges on slow ramps", self.run.header, body, control),
                             ["time", "vout", "clk", "above", "below", "vin"])
        half = 0.5 * float(np.median(wave["vin"]))
        data = {}
        for edge, output, after, until, nominal in (("hi", "above", 200e-9, turn, EDGE_HI_V),
                                                    ("lo", "below", turn, time, EDGE_LO_V)):
            times, levels = self.checked(name, ramp_decision, wave["time"], wave["vout"], wave["clk"],
                                         wave[output], half, after, until)
            if np.any(np.abs(levels - nominal) > RAMP_WINDOW_V):
                self.run.fail(f"{name}: {output} set at {levels[-1]:.4f} V, outside the slow part of the ramp")
            data[f"dz_ramp_{edge}_s"], data[f"dz_ramp_{edge}_v"] = times, levels
        return data

    def dead_zone_lag(self):
        name = "comp_dz_lag"
        steps, points, level = [], [(0.0, 1.2)], 1.2
        for index, lead in enumerate(lead for lead in LAG_LEADS_S for _ in range(2)):
            step = falling_edge(15 + index * round(LAG_SPACING_S / CLOCK_PERIOD_S)) - lead
            new = 1.2 + LAG_STEP_V if index % 2 == 0 else 1.2
            points += [(step - 0.05e-9, level), (step + 0.05e-9, new)]
            steps.append(step)
            level = new
        stop = steps[-1] + LAG_SPACING_S
        body = dead_zone_fixture(pwl(points), PULSE_CLOCK)
        nodes = "v(clk) v(vin) v(xhi.gp) v(xhi.gn) v(xlo.gp) v(xlo.gn)"
        control = f"save {nodes}\ntran 0.1n {stop * 1e9:.1f}n\nwrdata {name}.dat {nodes}"
        wave = self.simulate(name, deck(self.run, "preamplifier step response", self.run.header, body, control),
                             ["time", "clk", "vin", "hi_gp", "hi_gn", "lo_gp", "lo_gn"])
        half = 0.5 * float(np.median(wave["vin"]))
        edges = crossings(wave["time"], wave["clk"], half, False)
        elapsed, response = [], []
        for side in ("hi", "lo"):
            differential = wave[f"{side}_gp"] - wave[f"{side}_gn"]
            times, values = self.checked(name, step_samples, wave["time"], differential, edges, steps)
            elapsed.append(times)
            response.append(values)
        return {"dz_step_elapsed_s": np.concatenate(elapsed), "dz_step_response": np.concatenate(response)}

    def dead_zone_decisions(self, hi_v, lo_v):
        name = "comp_dz_decide"
        trials = [(+1, lead) for lead in DECIDE_LEADS_S] + [(-1, lead) for lead in DECIDE_LEADS_S]
        centre = {+1: hi_v, -1: lo_v}
        points, steps, targets, starts, ends = [(0.0, round(hi_v - DECIDE_HALF_STEP_V, 6))], [], [], [], []
        for index, (side, lead) in enumerate(trials):
            start = round(centre[side] - side * DECIDE_HALF_STEP_V, 6)
            end = round(centre[side] + side * DECIDE_HALF_STEP_V, 6)
            target = falling_edge(20 + index * round(DECIDE_SPACING_S / CLOCK_PERIOD_S))
            step = target - lead
            if index:
                # back to this trial's start level a settling time ahead of the step
                back = step - 0.6 * DECIDE_SPACING_S
                points += [(back - 0.05e-9, points[-1][1]), (back + 0.05e-9, start)]
            points += [(step - 0.05e-9, start), (step + 0.05e-9, end)]
            steps.append(step)
            targets.append(target)
            starts.append(start)
            ends.append(end)
        stop = targets[-1] + 2 * CLOCK_PERIOD_S
        body = dead_zone_fixture(pwl(points), PULSE_CLOCK)
        control = (f"save v(clk) v(vin) v(above) v(below)\ntran 0.1n {stop * 1e9:.1f}n\n"
                   f"wrdata {name}.dat v(clk) v(vin) v(above) v(below)")
        wave = self.simulate(name, deck(self.run, "decisions after a step", self.run.header, body, control),
                             ["time", "clk", "vin", "above", "below"])
        half = 0.5 * float(np.median(wave["vin"]))
        sides = np.array([side for side, _ in trials], float)
        hits = np.zeros(len(trials))
        for side, output in ((+1, "above"), (-1, "below")):
            chosen = sides == side
            hits[chosen] = self.checked(name, decision_hits, wave["time"], wave["clk"], wave[output], half,
                                        np.array(steps)[chosen], np.array(targets)[chosen])
        return {"dz_decide_side": sides, "dz_decide_lead_s": np.array([lead for _, lead in trials]),
                "dz_decide_hit": hits, "dz_decide_from_v": np.array(starts), "dz_decide_to_v": np.array(ends)}

    def dead_zone_delays(self, hi_v, lo_v):
        name = "comp_dz_delay"
        cycles = round(DELAY_SPACING_S / CLOCK_PERIOD_S)
        levels = [hi_v + DELAY_OVERDRIVE_V, hi_v - DELAY_OVERDRIVE_V, lo_v - DELAY_OVERDRIVE_V,
                  lo_v + DELAY_OVERDRIVE_V]
        points, held, targets, level = [(0.0, 1.2)], [], [], 1.2
        for index, new in enumerate(levels):
            first = 10 + index * cycles
            step = falling_edge(first) - 10e-9
            points += [(step - 0.05e-9, level), (step + 0.05e-9, round(new, 6))]
            held.append((step - 5e-9, step + DELAY_HOLD_S - 5e-9))
            targets.append(falling_edge(first + round(DELAY_HOLD_S / CLOCK_PERIOD_S)))
            level = new
        stop = targets[-1] + 4 * CLOCK_PERIOD_S
        body = dead_zone_fixture(pwl(points), clock_pwl(stop, held))
        control = (f"save v(clk) v(vin) v(above) v(below)\ntran 0.05n {stop * 1e9:.1f}n\n"
                   f"wrdata {name}.dat v(clk) v(vin) v(above) v(below)")
        wave = self.simulate(name, deck(self.run, "decision delay on a settled input", self.run.header, body,
                                        control), ["time", "clk", "vin", "above", "below"])
        half = 0.5 * float(np.median(wave["vin"]))
        delays = []
        for output, rising, target in (("above", True, targets[0]), ("above", False, targets[1]),
                                       ("below", True, targets[2]), ("below", False, targets[3])):
            delays.append(self.checked(name, edge_delays, wave["time"], wave["clk"], wave[output], half,
                                       [target], rising)[0])
        return {"dz_delay_s": np.array(delays)}

    def dead_zone_chain(self):
        data = self.dead_zone_ramp()
        hi_v, lo_v = float(np.mean(data["dz_ramp_hi_v"])), float(np.mean(data["dz_ramp_lo_v"]))
        data.update(self.dead_zone_decisions(hi_v, lo_v))
        data.update(self.dead_zone_delays(hi_v, lo_v))
        return data

    def test_mode_deck(self, header, vdd, code, control):
        fixture = FIXTURE.format(root=self.run.root, test="{vdd}", arm=0)
        body = f"{fixture}\nvforce vout 0 1.2\n{trim_sources(code, vdd)}"
        return deck(self.run, "assist threshold", header, body, "\n".join(control))

    def test_mode_trip(self, name, header, vdd, code):
        """Falling dc trip in test mode: 4 mV points over 1.20 to 1.10 V, then 0.2 mV points about the crossing."""
        half = 0.5 * vdd
        control = ["save v(flag)",
                   "dc vforce 1.20 1.10 -0.004",
                   f"let fired = v(flag) gt {half}",
                   "let quiet = length(fired) * (1 - mean(fired))",
                   "let top = 1.20 - (quiet - 0.5) * 0.004 + 0.0045",
                   "let bottom = top - 0.009",
                   "dc vforce $&top $&bottom -0.0002",
                   f"wrdata {name}.dat v(flag)"]
        sweep = self.simulate(name, self.test_mode_deck(header, vdd, code, control), ["vout", "flag"])
        return sweep_trip(sweep["vout"], sweep["flag"], half)

    def armed_trip(self, name, header, vdd, centre):
        """Armed trip with test low at the middle code, on the trim bench's slow ramp about the test-mode
        trip (bench/trim_bench.py, armed_ramp); nan if flag does not rise on the ramp."""
        lines, stop = armed_ramp(self.run.root, vdd, MIDDLE_CODE, centre)
        control = f"save v(ramp) v(fired)\ntran 20n {stop * 1e6:.3f}u\nwrdata {name}.dat v(ramp) v(fired)"
        wave = self.simulate(name, deck(self.run, "assist threshold", header, "\n".join(lines), control),
                             ["time", "ramp", "fired"])
        return ramp_trip(wave["time"], wave["ramp"], wave["fired"], 0.5, 0.5 * ARMED_HOLD_S)

    def code_trip(self, code):
        name = f"comp_ast_code{code}"
        trip = self.test_mode_trip(name, self.run.header, self.run.vdd, code)
        if math.isnan(trip):
            self.run.fail(f"{name}: no flag crossing between 1.10 and 1.20 V")
        return trip

    def spread_sample(self, seed):
        sample = mismatch_header(self.run, self.run.header, seed)
        test27 = self.test_mode_trip(f"comp_spread{seed}_test27", header_at(self.run, sample, TRIM_TEMP, TRIM_VDD),
                                     TRIM_VDD, MIDDLE_CODE)
        if math.isnan(test27):
            return math.nan, math.nan, math.nan
        armed = [self.armed_trip(f"comp_spread{seed}_armed_{label}",
                                 header_at(self.run, sample, temp, self.run.vdd), self.run.vdd, test27)
                 for label, temp in (("m40", -40), ("85", 85))]
        return test27, armed[0], armed[1]

    def assist_wave(self, name, bench, title, step, stop, start):
        control = (f"save v(vout) v(xcore.aps_g) v(vin)\ntran {step} {stop}\n"
                   f"wrdata {name}.dat v(vout) v(xcore.aps_g) v(vin)")
        wave = self.simulate(name, deck(self.run, title, self.run.header, bench_fixture(self.run, bench), control),
                             ["time", "vout", "gate", "vin"])
        keep = wave["time"] >= start
        supply = float(np.interp(start, wave["time"], wave["vin"]))
        return {key: value[keep] for key, value in wave.items() if key != "vin"}, supply

    def assist_fire(self):
        wave, supply = self.assist_wave("comp_ast_fire", "assist_delay", "assist firing on a 20 mV/ns fall",
                                        "0.1n", "3.2u", 2.99e-6)
        return {"fire_time_s": wave["time"], "fire_vout_v": wave["vout"], "fire_gate_v": wave["gate"],
                "fire_supply_v": np.array([supply])}

    def assist_release(self):
        wave, supply = self.assist_wave("comp_ast_release", "assist_release", "assist release on a 45 mV/ns rise",
                                        "0.05n", "2.4u", 2.19e-6)
        return {"release_time_s": wave["time"], "release_vout_v": wave["vout"], "release_gate_v": wave["gate"],
                "release_supply_v": np.array([supply])}

    def assist_refire(self):
        """The release fixture, with vout turning down again at 20 mV/ns once it has risen to 1.25 V."""
        fixture = bench_fixture(self.run, "assist_release")
        ramp = ("bramp 0 vx i = (time > 2.2u) ? ((v(s) > 0.5) ? ((v(vx) < 1.3) ? 45e-3 : 0) : -20e-3) : 0")
        if ramp not in fixture:
            self.run.fail("bench/assist_release.sp no longer has the ramp that the refire run rewrites")
        turn = ("bu 0 u i = ((v(s) > 0.5) && (v(vx) > 1.25)) ? 1e-2*(1.0 - v(u)) : 0\ncu u 0 1p\nru u 0 1e12\n"
                "bramp 0 vx i = (time > 2.2u) ? ((v(s) > 0.5) ? ((v(u) > 0.5) ? ((v(vx) > 1.0) ? -20e-3 : 0) "
                ": 45e-3) : -20e-3) : 0")
        name = "comp_ast_refire"
        control = "save v(vout) v(xcore.aps_g) v(vin)\ntran 0.05n 2.4u\nwrdata {0}.dat v(vout) v(xcore.aps_g) v(vin)"
        wave = self.simulate(name, deck(self.run, "assist firing again after a release", self.run.header,
                                        fixture.replace(ramp, turn), control.format(name)),
                             ["time", "vout", "gate", "vin"])
        keep = wave["time"] >= 2.19e-6
        supply = float(np.interp(2.19e-6, wave["time"], wave["vin"]))
        return {"refire_time_s": wave["time"][keep], "refire_vout_v": wave["vout"][keep],
                "refire_gate_v": wave["gate"][keep], "refire_supply_v": np.array([supply])}


def measure(run, jobs):
    job = Job(run)
    data = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the dead-zone chain is the longest, so it starts first
        chain = pool.submit(job.dead_zone_chain)
        lag = pool.submit(job.dead_zone_lag)
        fire = pool.submit(job.assist_fire)
        release = pool.submit(job.assist_release)
        refire = pool.submit(job.assist_refire)
        codes = [pool.submit(job.code_trip, code) for code in TRIP_CODES]
        samples = [pool.submit(job.spread_sample, seed) for seed in SPREAD_SEEDS]
        ladder = pool.submit(job.ladder)
        for future in (chain, lag, fire, release, refire, ladder):
            data.update(future.result())
        data["ast_codes"] = np.array(TRIP_CODES, float)
        data["ast_trips_v"] = np.array([future.result() for future in codes])
        spread = np.array([future.result() for future in samples])
    data["spread_seed"] = np.array(SPREAD_SEEDS, float)
    data["spread_test27_v"], data["spread_armed_m40_v"], data["spread_armed_85_v"] = spread.T
    return data


# fits

def require(data, key, length=None, minimum=1, allow_nan=False):
    if key not in data:
        raise ValueError(f"missing {key}")
    value = np.asarray(data[key], dtype=float)
    if value.ndim != 1:
        raise ValueError(f"{key} is not a one-dimensional array")
    if length is not None and len(value) != length:
        raise ValueError(f"{key} has {len(value)} values, expected {length}")
    if len(value) < minimum:
        raise ValueError(f"{key} has {len(value)} values, expected at least {minimum}")
    if not allow_nan and not np.all(np.isfinite(value)):
        raise ValueError(f"{key} holds a value that is not a number")
    return value


def plausible(name, value, low, high):
    if not (low <= value <= high):
        raise ValueError(f"{name} = {value:.6g} is outside {low:g} to {high:g}")
    return float(value)


def fit_lag(elapsed, response):
    """Least-squares time constant of 1 - exp(-t/tau) through normalised step samples."""
    elapsed, response = np.asarray(elapsed, float), np.asarray(response, float)

    def error(tau):
        return float(np.sum((response - (1 - np.exp(-elapsed / tau))) ** 2))

    grid = np.geomspace(1e-11, 1e-5, 601)
    best = int(np.argmin([error(tau) for tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    return 0.5 * (low + high)


def ramp_level(times, levels, lag):
    """The static edge from the two samples that bracket a ramp's decision, less the lag's share."""
    slope = (levels[1] - levels[0]) / (times[1] - times[0])
    return float(np.mean(levels) - slope * lag)


def decision_lag(side, lead, hit, start, end, edge_hi, edge_lo):
    """Time constant implied by the shortest lead that decided at its own edge and the longest that did not.

    Returns the estimate for each side as (tau, shortest hit, longest miss)."""
    results = {}
    for sign, edge in ((+1, edge_hi), (-1, edge_lo)):
        chosen = side == sign
        if not np.any(chosen):
            raise ValueError(f"no decision trials on the {'upper' if sign > 0 else 'lower'} edge")
        leads, hits = lead[chosen], hit[chosen] > 0.5
        if hits.all() or not hits.any():
            raise ValueError("the decision trials did not bracket the crossing: "
                             f"{'every' if hits.all() else 'no'} step decided at its own edge")
        shortest_hit, longest_miss = leads[hits].min(), leads[~hits].max()
        if longest_miss > shortest_hit:
            raise ValueError(f"decision trials disagree: a {longest_miss * 1e9:.1f} ns lead missed "
                             f"and a {shortest_hit * 1e9:.1f} ns lead hit")
        step = end[chosen] - start[chosen]
        past = end[chosen] - edge
        if np.any(past * step <= 0) or np.any((edge - start[chosen]) * step <= 0):
            raise ValueError("a decision trial does not cross its edge")
        logs = np.log(step / past)
        results[sign] = (0.5 * (shortest_hit + longest_miss) / float(np.mean(logs)), shortest_hit, longest_miss)
    return results


def threshold_line(codes, trips):
    """threshold(code) = mid - step (code - 16), least squares; returns mid, step and the largest residual."""
    slope, intercept = np.polyfit(codes - MIDDLE_CODE, trips, 1)
    residual = trips - (intercept + slope * (codes - MIDDLE_CODE))
    return float(intercept), float(-slope), float(np.max(np.abs(residual)))


def crossing_delay(time, vout, gate, threshold, gate_level, vout_rising, gate_rising):
    """From vout's first crossing of threshold to the gate's next crossing of gate_level."""
    start = first_crossing(time, vout, threshold, vout_rising)
    if start is None:
        raise ValueError(f"vout never crosses {threshold:.4f} V")
    stop = first_crossing(time, gate, gate_level, gate_rising, start)
    if stop is None:
        raise ValueError(f"the APS gate never crosses {gate_level:.3f} V after vout crosses {threshold:.4f} V")
    return stop - start


def refire_delay(time, vout, gate, threshold, supply):
    """Second firing: from vout's second fall through threshold to the gate's next fall through half the
    supply, and the time from the gate's release (0.9 of the supply) to that second fall."""
    first = first_crossing(time, vout, threshold, False)
    rise = None if first is None else first_crossing(time, vout, threshold, True, first)
    second = None if rise is None else first_crossing(time, vout, threshold, False, rise)
    if second is None:
        raise ValueError(f"vout does not fall, rise and fall again through {threshold:.4f} V")
    release = first_crossing(time, gate, 0.9 * supply, True, rise)
    if release is None or release > second:
        raise ValueError("the APS gate was not released before vout fell again")
    stop = first_crossing(time, gate, 0.5 * supply, False, second)
    if stop is None:
        raise ValueError("the APS gate does not fall again after vout's second fall")
    return stop - second, second - release


def spread_statistics(test27, armed_m40, armed_85):
    """Mean and covariance of (test27 - 1.150, armed_m40 - test27, armed_85 - test27) over complete samples,
    the sigma of test27 and the number of those samples."""
    samples = np.column_stack([test27, armed_m40, armed_85])
    samples = samples[np.all(np.isfinite(samples), axis=1)]
    if len(samples) < SPREAD_MIN_SAMPLES:
        raise ValueError(f"only {len(samples)} mismatch samples gave every trip, "
                         f"expected at least {SPREAD_MIN_SAMPLES}")
    for value in samples.ravel():
        plausible("a mismatch trip", value, 1.0, 1.3)
    vectors = np.column_stack([samples[:, 0] - THRESHOLD_V, samples[:, 1] - samples[:, 0],
                               samples[:, 2] - samples[:, 0]])
    return vectors.mean(axis=0), np.cov(vectors, rowvar=False), float(np.std(samples[:, 0], ddof=1)), len(samples)


def fit(data):
    parameters = {}

    current = require(data, "ladder_current_a", 1)[0]
    vout = require(data, "ladder_vout_v", 1)[0]
    if current <= 0:
        raise ValueError(f"ladder current {current:.3g} A is not positive")
    parameters["ladder_r_ohm"] = plausible("ladder_r_ohm", vout / current, 2e5, 5e6)

    elapsed = require(data, "dz_step_elapsed_s", minimum=8)
    response = require(data, "dz_step_response", len(elapsed))
    if np.any(elapsed <= 0):
        raise ValueError("dz_step_elapsed_s holds a sample before its step")
    lag = plausible("dz_lag_s", fit_lag(elapsed, response), 0.5e-9, 500e-9)
    parameters["dz_lag_s"] = lag

    edges = {}
    for edge, name, low, high in (("hi", "dz_hi_v", 1.17, 1.25), ("lo", "dz_lo_v", 1.15, 1.23)):
        times = require(data, f"dz_ramp_{edge}_s", 2)
        levels = require(data, f"dz_ramp_{edge}_v", 2)
        if times[1] <= times[0]:
            raise ValueError(f"dz_ramp_{edge}_s is not in time order")
        edges[edge] = parameters[name] = plausible(name, ramp_level(times, levels, lag), low, high)
    if edges["hi"] <= edges["lo"]:
        raise ValueError(f"dz_hi_v {edges['hi']:.4f} V is not above dz_lo_v {edges['lo']:.4f} V")

    side = require(data, "dz_decide_side", minimum=2)
    trials = [require(data, key, len(side)) for key in
              ("dz_decide_lead_s", "dz_decide_hit", "dz_decide_from_v", "dz_decide_to_v")]
    results = decision_lag(side, *trials, edges["hi"], edges["lo"])
    parameters["dz_lag_decision_s"] = plausible(
        "dz_lag_decision_s", float(np.mean([result[0] for result in results.values()])), 0.5e-9, 500e-9)

    delays = require(data, "dz_delay_s", 4)
    parameters["dz_delay_s"] = plausible("dz_delay_s", float(delays.max()), 0.05e-9, 20e-9)
    if delays.min() <= 0:
        raise ValueError("a dead-zone delay is not positive")

    codes = require(data, "ast_codes", len(TRIP_CODES))
    trips = require(data, "ast_trips_v", len(TRIP_CODES))
    mid, step, residual = threshold_line(codes, trips)
    parameters["ast_mid_v"] = plausible("ast_mid_v", mid, 1.0, 1.3)
    parameters["ast_step_v"] = plausible("ast_step_v", step, 0.3e-3, 5e-3)
    parameters["ast_step_error_mv"] = residual * 1e3

    for kind, fraction, rising in (("fire", 0.5, False), ("release", 0.9, True)):
        time = require(data, f"{kind}_time_s", minimum=2)
        wave = [require(data, f"{kind}_{key}", len(time)) for key in ("vout_v", "gate_v")]
        supply = plausible(f"{kind}_supply_v", require(data, f"{kind}_supply_v", 1)[0], 1.2, 2.2)
        if np.any(np.diff(time) <= 0):
            raise ValueError(f"{kind}_time_s is not in time order")
        delay = crossing_delay(time, *wave, mid, fraction * supply, rising, rising)
        parameters[f"ast_{kind}_s"] = plausible(f"ast_{kind}_s", delay, 0.0, 50e-9)

    time = require(data, "refire_time_s", minimum=2)
    vout, gate = (require(data, f"refire_{key}", len(time)) for key in ("vout_v", "gate_v"))
    supply = plausible("refire_supply_v", require(data, "refire_supply_v", 1)[0], 1.2, 2.2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("refire_time_s is not in time order")
    delay, gap = refire_delay(time, vout, gate, mid, supply)
    parameters["ast_refire_s"] = plausible("ast_refire_s", delay, 0.0, 50e-9)
    parameters["ast_refire_gap_s"] = gap

    test27 = require(data, "spread_test27_v", allow_nan=True)
    armed = [require(data, key, len(test27), allow_nan=True) for key in ("spread_armed_m40_v", "spread_armed_85_v")]
    mean, covariance, sigma, count = spread_statistics(test27, *armed)
    for index in range(3):
        parameters[f"spread_mean_{index}"] = float(mean[index])
    for row in range(3):
        for column in range(row, 3):
            parameters[f"spread_cov_{row}{column}"] = float(covariance[row, column])
    parameters["spread_sigma_mv"] = sigma * 1e3
    parameters["spread_samples"] = float(count)
    return parameters


def main():
    run = Inputs("model_bench")
    data = measure(run, jobs=3)
    try:
        parameters = fit(data)
    except ValueError as error:
        run.fail(f"comparator fit: {error}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
