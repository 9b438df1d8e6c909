"""Exit 0 when every run of the named benches finished and left its waveform.

Usage: python3 -m measure.completed SPEC_FOLDER BENCH [BENCH ...]
"""

import glob
import os
import sys

from bench.command import FAILED

from .waveform import MeasureError, read_wrdata


def problems(folder, bench):
    runs = sorted(glob.glob(os.path.join(folder, bench, "*", "")))
    if not runs:
        return [f"{bench}: no run folder under {folder}"]
    found = []
    for run in runs:
        log = os.path.join(run, "run.log")
        if not os.path.exists(log):
            found.append(f"{run}: no run.log")
            continue
        with open(log, errors="replace") as handle:
            failed = FAILED.search(handle.read())
        if failed:
            found.append(f"{run}: ngspice reported '{failed.group(0)}'")
            continue
        try:
            read_wrdata(os.path.join(run, f"{bench}.dat"), [])
        except MeasureError as error:
            found.append(f"{run}: {error}")
    return found


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    found = [line for bench in argv[1:] for line in problems(argv[0], bench)]
    for line in found:
        print(f"incomplete: {line}", file=sys.stderr)
    if not found:
        print(f"completed: {', '.join(argv[1:])}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
