"""The controller through the stock OpenROAD flow for sky130hd, with its slack and violations.

The violations are the sum of three counts: the detailed router's last DRC count (DRT-0199 in
5_2_route.log), the nets that check_antennas finds on the final database (final.tcl), and the
items of the platform's KLayout DRC deck on the final GDS (6_drc.lyrdb).
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = os.path.join(ROOT, "build", "flow")
DESIGN = "ldo_ctrl"
CORES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    try:
        with open(path) as handle:
            return "".join(handle.readlines()[-lines:])
    except OSError:
        return ""


def run(command, log, environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=FOLDER, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write(tail(log))
        fail(f"'{' '.join(command[:3])} ...' exited with {result.returncode}; see {log}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"missing report: {error}")


def router_violations(log):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(log))
    if not counts:
        fail(f"no DRC count from the detailed router in {log}")
    return int(counts[-1])


def klayout_violations(database):
    try:
        report = ElementTree.parse(database).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"KLayout DRC report unreadable: {error}")
    items = report.find("items")
    if report.tag != "report-database" or report.find("categories") is None or items is None:
        fail(f"{database} is not a KLayout report database")
    return len(items.findall("item"))


def final_results(log):
    found = dict(re.findall(r"^flow_result (\w+) (\S+)$", read(log), re.M))
    wanted = ("setup_slack_ns", "hold_slack_ns", "antenna_nets")
    missing = [name for name in wanted if name not in found]
    if missing:
        fail(f"{', '.join(missing)} not reported in {log}")
    try:
        setup, hold = float(found["setup_slack_ns"]), float(found["hold_slack_ns"])
        antenna = int(found["antenna_nets"])
    except ValueError:
        fail(f"unparsed result in {log}: {found}")
    # an unconstrained design reports an infinite slack
    for name, value in (("setup", setup), ("hold", hold)):
        if not math.isfinite(value) or abs(value) > 1e3:
            fail(f"no constrained {name} path ({value} ns)")
    return setup, hold, antenna


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"${name} is not set")
    flow_home = os.environ["FLOW_HOME"]

    # cleared so that no report of an earlier run can be read
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(FOLDER)

    # Yosys's abc hangs on a long TMPDIR, and the outer make's flags must not reach the flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"

    start = time.monotonic()
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
            f"WORK_HOME={FOLDER}", f"NUM_CORES={CORES}"]
    run(make + ["finish"], os.path.join(FOLDER, "flow.log"), environment)
    run(make + ["drc"], os.path.join(FOLDER, "drc.log"), environment)

    part = os.path.join("sky130hd", DESIGN, "base")
    results = os.path.join(FOLDER, "results", part)
    reports = os.path.join(FOLDER, "reports", part)
    logs = os.path.join(FOLDER, "logs", part)
    environment.update(FLOW_RESULTS=results, FLOW_SDC=os.path.join(ROOT, "flow", f"{DESIGN}.sdc"),
                       FLOW_REPORT=os.path.join(FOLDER, "final"))
    final_log = os.path.join(FOLDER, "final.log")
    run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(ROOT, "flow", "final.tcl")],
        final_log, environment)

    setup, hold, antenna = final_results(final_log)
    router = router_violations(os.path.join(logs, "5_2_route.log"))
    drc = klayout_violations(os.path.join(reports, "6_drc.lyrdb"))

    with open(os.path.join(FOLDER, "summary.txt"), "w") as handle:
        handle.write(f"wall time {time.monotonic() - start:.0f} s\n"
                     f"router DRC {router}, antenna nets {antenna}, KLayout DRC {drc}\n")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {router + antenna + drc}")


if __name__ == "__main__":
    main()
