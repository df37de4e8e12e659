#!/usr/bin/env python3
"""Fingerprint bench: one seeded cell regenerated at the corner and at 1.8 V, 27 C in one ngspice run.

Prints flip (the corner's bit against the 1.8 V, 27 C bit of the same process and seed), bit, and
split_mv, the cell's node split 1 ns after release at the corner.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.stats import bit_of  # noqa: E402

BODY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fingerprint.cir")
MEASURES = ("q_settled", "qb_settled", "q_discharged", "qb_discharged", "q_early", "qb_early")


def deck(header, netlist, corner_temp):
    # The second transient runs the same instances, so each keeps its mismatch draw.
    return f"""* wadi-print fingerprint, one seed
.include {header}
.include {netlist}
.include {BODY}
.control
set num_threads=1
tran 0.1n 90n
echo "corner_done"
alterparam vdd=1.8
reset
set temp=27
option temp=27
tran 0.1n 90n
echo "nominal_done"
quit
.endc
.end
"""


def measures(log, marker):
    """The measures printed before a marker line, by name; every one must be there once."""
    part = log.split(marker)[0]
    found = {}
    for name in MEASURES:
        values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", part, re.MULTILINE)
        if not values:
            raise SystemExit(f"measure {name} missing before {marker}")
        found[name] = float(values[-1])
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "fingerprint.sp"), "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"]))
    run = subprocess.run(["ngspice", "-b", "fingerprint.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "fingerprint.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or "nominal_done" not in log:
        raise SystemExit(f"ngspice failed, see {folder}/fingerprint.log")

    corner, rest = log.split("corner_done", 1)
    at_corner = measures(corner + "corner_done", "corner_done")
    at_nominal = measures(rest, "nominal_done")

    bit = bit_of(at_corner["q_settled"], at_corner["qb_settled"], vdd)
    reference = bit_of(at_nominal["q_settled"], at_nominal["qb_settled"], 1.8)
    print(f"flip = {int(bit != reference)}")
    print(f"bit = {bit}")
    print(f"split_mv = {1000 * (at_corner['q_early'] - at_corner['qb_early']):.3f}")
    print(f"discharged_mv = {1000 * max(at_corner['q_discharged'], at_corner['qb_discharged']):.1f}")


if __name__ == "__main__":
    main()
