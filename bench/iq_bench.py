#!/usr/bin/env python3
"""Quiescent current at 20 uA: the analog share from one whole-circuit run,
the controller's share from its synthesised netlist as kit transistors,
driven by the inputs that the controller saw in that run."""

import os
import re
import sys

sys.path.insert(0, os.getcwd())
from bench.command import Inputs  # noqa: E402
from measure.waveform import MeasureError, read_wrdata, window_mean  # noqa: E402

LOAD = 20e-6
STOP = 3e-6
WINDOW = (2.3e-6, 3e-6)
REPLAY_FROM = 2.1e-6
REPLAY_EN = 50e-9
# the replay runs a little past the window, whose end, 3e-6 - 2.1e-6 in floating point, lies just
# beyond 0.9 us and read as outside a replay that stopped exactly there
REPLAY_MARGIN = 10e-9
OUTPUT_LOAD = "2f"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GATES = "build/synth/ldo_ctrl.sp"
INPUTS = ["clk", "en", "test", "above", "below", "flag"]

WHOLE = """
vsup sup 0 {{vdd}}
rsup sup sup_l 0.2
lsup sup_l vin 1n
vina_meter vin vina 0
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 200.1n {{vdd}})
ren ens en 50
vtest test 0 0
vtrim4 trim4 0 {{vdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
iload vout 0 pwl(0 0 200n 0 200.1n {load})
cflag flag 0 50f
xdut vin vina 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 flag ldo_top
.control
save i(vsup) i(vina_meter) i(vrefs) v(clk) v(en) v(test) v(xdut.above) v(xdut.below) v(flag)
tran 0.5n {stop}
set wr_singlescale
set wr_vecnames
wrdata whole.dat i(vsup) i(vina_meter) i(vrefs) v(clk) v(en) v(test) v(xdut.above) v(xdut.below) v(flag)
.endc
.end
"""


def expand(path, root):
    """Inline .include lines, with $ROOT replaced, as signoff does for a deck."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", root)
            found = re.match(r"(?i)^\.include\s+(\S+)", line)
            lines.append(expand(found.group(1), root) if found else line.rstrip("\n"))
    return "\n".join(lines)


def pwl(time, value, tolerance):
    """A PWL source text of a recorded waveform, keeping the points that matter."""
    keep = [0]
    for index in range(1, len(time) - 1):
        if abs(value[index] - value[keep[-1]]) > tolerance or abs(value[index + 1] - value[index]) > tolerance:
            keep.append(index)
    keep.append(len(time) - 1)
    return " ".join(f"{time[i]:.12e} {value[i]:.5f}" for i in keep)


def controller_deck(header, data, vdd):
    """The controller alone from REPLAY_FROM on, with en raised again at the start.

    The replayed register starts from code zero, while the whole run's sits at the one or two
    units of a 20 uA limit cycle, so its first down-steps may be missing from the replay. The
    0.5 ns step matters: a 1 ns step with a 4 ns ceiling read 30 % more supply current on the
    same inputs, while 0.25 ns read 5 % more than 0.5 ns.
    """
    with open(GATES) as handle:
        gates = handle.read()
    ports = re.search(r"(?m)^\.subckt\s+ldo_ctrl_gates\s+(.*)$", gates).group(1).split()
    lines = ["controller as kit cells", header,
             f".include {os.path.join(os.environ['PDK_ROOT'], CELLS)}", gates,
             "vpwr vpwr 0 {vdd}"]
    later = data["time"] >= REPLAY_FROM
    time = data["time"][later] - REPLAY_FROM
    for name in INPUTS:
        if name == "en":
            lines.append(f"ven en 0 pwl(0 0 {REPLAY_EN:.3e} 0 {REPLAY_EN + 0.1e-9:.4e} {vdd})")
            continue
        lines.append(f"v{name} {name} 0 pwl({pwl(time, data[name][later], 0.01 * vdd)})")
    outputs = [port for port in ports[2:] if port not in INPUTS]
    lines += [f"cl_{port} {port} 0 {OUTPUT_LOAD}" for port in outputs]
    lines.append(f"xctrl {' '.join(['vpwr', '0'] + ports[2:])} ldo_ctrl_gates")
    lines += [".control", "save i(vpwr)", f"tran 0.5n {STOP - REPLAY_FROM + REPLAY_MARGIN:.4e}",
              "set wr_singlescale", "set wr_vecnames", "wrdata ctrl.dat i(vpwr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    run = Inputs("iq_bench")
    if not os.path.exists(GATES):
        run.fail(f"{GATES} is missing; run make synth")

    top = "\n".join(expand(os.path.join(run.root, "ip", name), run.root)
                    for name in ("assist_core.spice", "ldo_top.spice"))
    whole = f"iq whole circuit at 20 uA\n{run.header}\n{run.netlist}\n{top}\n" + WHOLE.format(load=LOAD, stop=STOP)
    _, cpu_whole = run.ngspice("whole", whole)

    try:
        names = ["i(vsup)", "i(vina_meter)", "i(vrefs)", "v(clk)", "v(en)", "v(test)",
                 "v(xdut.above)", "v(xdut.below)", "v(flag)"]
        data = read_wrdata(os.path.join(run.folder, "whole.dat"), names)
        t = data["time"]
        supply = -window_mean(t, data["i(vsup)"], *WINDOW)
        reference = -window_mean(t, data["i(vrefs)"], *WINDOW)
        assist = window_mean(t, data["i(vina_meter)"], *WINDOW)
        replay = {"time": t}
        for name, column in zip(INPUTS, names[3:]):
            replay[name] = data[column]
    except MeasureError as error:
        run.fail(str(error))

    _, cpu_ctrl = run.ngspice("ctrl", controller_deck(run.header, replay, run.vdd))
    try:
        ctrl = read_wrdata(os.path.join(run.folder, "ctrl.dat"), ["i(vpwr)"])
        controller = -window_mean(ctrl["time"], ctrl["i(vpwr)"], *(edge - REPLAY_FROM for edge in WINDOW))
    except MeasureError as error:
        run.fail(str(error))

    analog = supply + reference - LOAD
    for name, share in (("analog", analog), ("controller", controller), ("assist", assist)):
        if share <= 0:
            run.fail(f"the {name} share is {share * 1e6:.3f} uA, which no working circuit draws")
    print(f"iq_analog_ua = {analog * 1e6:.3f}")
    print(f"iq_controller_ua = {controller * 1e6:.3f}")
    print(f"iq_macro_ua = {(analog + controller) * 1e6:.3f}")
    print(f"iq_assist_ua = {assist * 1e6:.3f}")
    print(f"cpu_whole_s = {cpu_whole:.1f}")
    print(f"cpu_controller_s = {cpu_ctrl:.1f}")

if __name__ == "__main__":
    main()
