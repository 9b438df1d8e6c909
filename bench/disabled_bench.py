#!/usr/bin/env python3
"""Supply current of the whole macro with en low and the clock running.

The analog blocks draw theirs in a run of the whole macro with the controller
co-simulated; the controller's own comes from its synthesised kit cells alone,
with en low and the clock running, because its clock keeps running while the
macro is disabled. Simulating both together costs more than ten times as long.
"""

import os
import re
import sys

sys.path.insert(0, os.getcwd())
from bench.command import Inputs  # noqa: E402
from bench.iq_bench import CELLS, GATES, expand  # noqa: E402
from measure.waveform import MeasureError, read_wrdata, window_mean  # noqa: E402

STOP = 400e-9
WINDOW = (200e-9, 400e-9)
CONTROLLER_STOP = 200e-9
CONTROLLER_WINDOW = (100e-9, 200e-9)
OUTPUT_LOAD = "2f"

STIMULUS = """
vsup sup 0 {{vdd}}
rsup sup sup_l 0.2
lsup sup_l vin 1n
vina_meter vin vina 0
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
ven en 0 0
vtest test 0 0
vtrim4 trim4 0 {{vdd}}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
cflag flag 0 50f
xdut vin vina 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 flag ldo_top
.control
save i(vsup) i(vina_meter) i(vrefs) v(vout) v(flag)
tran 1n {stop}
set wr_singlescale
set wr_vecnames
wrdata disabled.dat i(vsup) i(vina_meter) i(vrefs) v(vout) v(flag)
.endc
.end
"""

CONTROLLER = """
vpwr vpwr 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 10n 100p 100p 9.9n 20n)
ven en 0 0
vtest test 0 0
vabove above 0 0
vbelow below 0 0
vflag flag 0 0
{loads}
xctrl vpwr 0 {ports} ldo_ctrl_gates
.control
save i(vpwr)
tran 0.5n {stop}
set wr_singlescale
set wr_vecnames
wrdata controller.dat i(vpwr)
.endc
.end
"""


def controller_deck(header, gates):
    ports = re.search(r"(?m)^\.subckt\s+ldo_ctrl_gates\s+(.*)$", gates).group(1).split()[2:]
    inputs = {"clk", "en", "test", "above", "below", "flag"}
    loads = "\n".join(f"cl_{port} {port} 0 {OUTPUT_LOAD}" for port in ports if port not in inputs)
    return "\n".join(["controller alone with en low", header,
                      f".include {os.path.join(os.environ['PDK_ROOT'], CELLS)}", gates,
                      CONTROLLER.format(loads=loads, ports=" ".join(ports), stop=CONTROLLER_STOP)])


def main():
    run = Inputs("disabled_bench")
    if not os.path.exists(GATES):
        run.fail(f"{GATES} is missing; run make synth")
    with open(GATES) as handle:
        gates = handle.read()

    top = "\n".join(expand(os.path.join(run.root, "ip", name), run.root)
                    for name in ("assist_core.spice", "ldo_top.spice"))
    run.ngspice("disabled", f"whole macro with en low\n{run.header}\n{run.netlist}\n{top}\n"
                + STIMULUS.format(stop=STOP))
    run.ngspice("controller", controller_deck(run.header, gates))

    try:
        names = ["i(vsup)", "i(vina_meter)", "i(vrefs)", "v(vout)", "v(flag)"]
        data = read_wrdata(os.path.join(run.folder, "disabled.dat"), names)
        t = data["time"]
        analog = -window_mean(t, data["i(vsup)"], *WINDOW) - window_mean(t, data["i(vrefs)"], *WINDOW)
        assist = window_mean(t, data["i(vina_meter)"], *WINDOW)
        flag = float(max(data["v(flag)"][t >= WINDOW[0]]))
        vout = window_mean(t, data["v(vout)"], *WINDOW)
        ctrl = read_wrdata(os.path.join(run.folder, "controller.dat"), ["i(vpwr)"])
        controller = -window_mean(ctrl["time"], ctrl["i(vpwr)"], *CONTROLLER_WINDOW)
    except MeasureError as error:
        run.fail(str(error))

    print(f"disabled_ua = {(analog + controller) * 1e6:.4f}")
    print(f"disabled_analog_ua = {analog * 1e6:.4f}")
    print(f"disabled_controller_ua = {controller * 1e6:.4f}")
    print(f"disabled_assist_ua = {assist * 1e6:.4f}")
    print(f"disabled_flag_v = {flag:.4f}")
    print(f"disabled_vout_v = {vout:.4f}")


if __name__ == "__main__":
    main()
