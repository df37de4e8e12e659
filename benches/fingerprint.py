#!/usr/bin/env python3
"""Fingerprint bench: one seeded cell regenerated at the corner and at 1.8 V, 27 C in one ngspice run.

Prints flip (the corner's bit against the 1.8 V, 27 C bit of the same process and seed), bit,
split_mv, the cell's node split 1 ns after release at the corner, and nominal_split_mv, the same
split at 1.8 V and 27 C. The row's wire loads are read from
the core in the run's netlist, less what the bench's own cells already carry, and each bitline also
carries the idle column periphery.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.netlist import net_capacitance  # noqa: E402
from wadi.stats import bit_of  # noqa: E402

BODY = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fingerprint.cir")
MEASURES = ("q_settled", "qb_settled", "q_discharged", "qb_discharged", "q_early", "qb_early")
ROW, COLUMN, ROWS = 5, 7, 16

# Drain junctions of the other rows' access devices on each bitline, about 0.4 fF each at 0 V
OTHER_DRAINS = 15 * 0.4e-15

# Idle column periphery on each bitline at 0 V (precharge, equalise and write drains, sense-amplifier
# input gate). Small-signal runs of one idle wadi_colpw and wadi_sa gave 3.4 to 3.6 fF at the five
# corners from 1.62 to 1.98 V, and at tt at -40 and 85 C, so one value serves every corner.
PERIPHERY = 3.5e-15


def wire_loads(netlist):
    """Load of the seeded row's VBC and WL and of each bitline, in farads, beyond the bench's own
    devices: the core's wiring from its extraction, the other rows' drains and the column periphery."""
    with open(netlist) as handle:
        text = handle.read()
    cell = lambda net: net_capacitance(text, "wadi_cell", net)
    loads = {
        "cvbc": net_capacitance(text, "wadi_core", f"VBC{ROW}") - ROWS * cell("VBC")
        - net_capacitance(text, "wadi_hdr", "VBC"),
        "cwl": net_capacitance(text, "wadi_core", f"WL{ROW}") - ROWS * cell("WL"),
        "cbl": net_capacitance(text, "wadi_core", f"BL{COLUMN}") - cell("BL")
        - net_capacitance(text, "wadi_blgnd", "BL") + OTHER_DRAINS + PERIPHERY,
        "cblb": net_capacitance(text, "wadi_core", f"BLB{COLUMN}") - cell("BLB")
        - net_capacitance(text, "wadi_blgnd", "BLB") + OTHER_DRAINS + PERIPHERY,
    }
    for name, farads in loads.items():
        if farads < -0.1e-15:
            raise SystemExit(f"{name} comes out at {farads * 1e15:.2f} fF: the core carries less than its parts")
    return {name: max(farads, 0.0) for name, farads in loads.items()}


def deck(header, netlist, loads):
    # The second transient runs the same instances, so each keeps its mismatch draw. A 0.25 ns
    # largest step halves the run time against 0.1 ns; on one seed at tt it moved the split 1 ns
    # after release by 5% and kept the bit.
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    return f"""* wadi-print fingerprint, one seed
.include {header}
.include {netlist}
.param {params}
.include {BODY}
.control
set num_threads=1
tran 0.1n 60n 0 0.25n
echo "corner_done"
alterparam vdd=1.8
reset
set temp=27
option temp=27
tran 0.1n 60n 0 0.25n
echo "nominal_done"
quit
.endc
.end
"""


def measures(log, marker):
    """The measures printed before a marker line, by name; each must be there exactly once."""
    part = log.split(marker)[0]
    return {name: printed(part, name) for name in MEASURES}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    loads = wire_loads(os.environ["SIGNOFF_NETLIST"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], loads)
    log = run_deck(folder, "fingerprint", text, "nominal_done")

    corner, rest = log.split("corner_done", 1)
    at_corner = measures(corner + "corner_done", "corner_done")
    at_nominal = measures(rest, "nominal_done")

    bit = bit_of(at_corner["q_settled"], at_corner["qb_settled"], vdd)
    reference = bit_of(at_nominal["q_settled"], at_nominal["qb_settled"], 1.8)
    print(f"flip = {int(bit != reference)}")
    print(f"bit = {bit}")
    print(f"split_mv = {1000 * (at_corner['q_early'] - at_corner['qb_early']):.3f}")
    print(f"nominal_split_mv = {1000 * (at_nominal['q_early'] - at_nominal['qb_early']):.3f}")
    print(f"discharged_mv = {1000 * max(at_corner['q_discharged'], at_corner['qb_discharged']):.1f}")
    print(f"bl_load_ff = {loads['cbl'] * 1e15:.3f}")
    print(f"blb_load_ff = {loads['cblb'] * 1e15:.3f}")
    print(f"vbc_load_ff = {loads['cvbc'] * 1e15:.3f}")


if __name__ == "__main__":
    main()
