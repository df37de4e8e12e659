"""One ngspice batch run of a command bench's own deck."""

import os
import re
import subprocess


def run_deck(folder, name, text, marker):
    """Writes NAME.sp in the folder, runs it, keeps NAME.log, and returns the log.

    A non-zero exit, or a log without the marker that the deck echoes at its end, fails the bench.
    """
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or marker not in log:
        raise SystemExit(f"ngspice failed, see {folder}/{name}.log")
    return log


def printed(log, name):
    """The one value that a deck printed as NAME = VALUE; none, or more than one, fails the bench."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"expected one value of {name}, found {len(values)}")
    return float(values[0])
