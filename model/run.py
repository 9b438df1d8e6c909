"""Build and run the real-number model in Icarus."""

import os
import subprocess

from measure.waveform import read_wrdata

SOURCES = ["model/tb_model.sv", "model/ldo_model.sv", "rtl/ldo_icg.sv", "rtl/ldo_flag_catch.sv",
           "rtl/ldo_ctrl.sv"]

# parameters that the SystemVerilog model reads; the rest of a fit is kept for the report
MODEL_PARAMETERS = ["c_out_f", "unit_sat_a", "unit_knee_v", "unit_slope_per_v", "quarter_ratio",
                    "pair_ratio", "unit_on_delay_s", "unit_off_delay_s", "aps_sat_a", "aps_knee_v",
                    "aps_slope_per_v", "ss_delay_s", "ss_tau_s", "ss_slew_v_per_s", "ss_knee_v", "ladder_r_ohm", "dz_hi_v",
                    "dz_lo_v", "dz_lag_s", "dz_delay_s", "ast_mid_v", "ast_step_v", "ast_fire_s",
                    "ast_release_s", "ast_refire_s"]


class ModelError(RuntimeError):
    pass


def write_parameters(path, parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"the fit gave no {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in MODEL_PARAMETERS:
            handle.write(f"{name} {parameters[name]:.9e}\n")


def build(root, folder):
    binary = os.path.abspath(os.path.join(folder, "model.vvp"))
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(root, s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def write_load(path, points):
    with open(path, "w") as handle:
        for time_s, current in points:
            handle.write(f"{time_s * 1e9:.4f} {current:.6e}\n")


def simulate(binary, folder, name, parameters_path, vin, load, stop_s, en_s=200e-9, trim=16, sample_s=0.5e-9):
    """Run one load sequence; return the trace as arrays (time, vout, flag, code)."""
    folder = os.path.abspath(folder)
    parameters_path = os.path.abspath(parameters_path)
    load_path = os.path.join(folder, f"{name}.load")
    trace_path = os.path.join(folder, f"{name}.dat")
    write_load(load_path, load)
    command = ["vvp", "-n", binary, f"+params={parameters_path}", f"+vin={vin}", f"+en_ns={en_s * 1e9}",
               f"+stop_ns={stop_s * 1e9}", f"+sample_ns={sample_s * 1e9}", f"+trim={trim}",
               f"+load={load_path}", f"+trace={trace_path}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model_run = done" not in result.stdout or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run {name} failed; see {name}.log")
    return read_wrdata(trace_path, ["vout", "flag", "code"])


def step_load(en_s=200e-9, light=20e-6, heavy=4e-3, step_s=2.2e-6, edge_s=2e-9):
    """The transient bench's load: nothing before en, the light load, then the step."""
    return [(0.0, 0.0), (en_s, 0.0), (en_s + 0.1e-9, light), (step_s, light), (step_s + edge_s, heavy)]
