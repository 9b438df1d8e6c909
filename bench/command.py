"""What the command benches share: signoff's inputs and batch ngspice runs."""

import os
import re
import resource
import subprocess
import sys

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"

# An analysis that ngspice gives up on can still leave a plot and exit 0, and a value
# echoed after it belongs to the previous plot, so each of these fails the bench.
FAILED = re.compile(r"(?i)simulation(\(s\))? aborted|timestep too small|source stepping failed|"
                    r"iteration limit reached|matrix is singular")


class Inputs:
    """The run folder, corner and netlists that signoff hands a command bench."""

    def __init__(self, name):
        self.name = name
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            with open(os.environ["SIGNOFF_HEADER"]) as handle:
                self.header = handle.read()
            with open(os.environ["SIGNOFF_NETLIST"]) as handle:
                self.netlist = handle.read()
        except (KeyError, OSError, ValueError) as error:
            self.fail(f"run it from signoff: {error}")
        self.root = os.getcwd()
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def fail(self, message):
        print(f"{self.name}: {message}", file=sys.stderr)
        sys.exit(1)

    def ngspice(self, name, deck):
        """Run a deck in batch mode; return its log and the CPU seconds it took."""
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|failed!", log):
            self.fail(f"ngspice failed in {name}; see {name}.log")
        found = FAILED.search(log)
        if found:
            self.fail(f"ngspice reported '{found.group(0).strip()}' in {name}; see {name}.log")
        return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
