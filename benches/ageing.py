#!/usr/bin/env python3
"""Ageing bench: the least threshold shift of the seeded cell's winning load that turns its bit over."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
from fingerprint import BODY, COLUMN, deck, measures, wire_loads  # noqa: E402
from wadi.batch import run_deck  # noqa: E402
from wadi.netlist import gate_source_copy, swap_cell  # noqa: E402
from wadi.noisy import transistors  # noqa: E402
from wadi.stats import bit_of, bit_or_none  # noqa: E402

CELL = "wadi_cell"
AGED_CELL = "wadi_cell_aged"
SEEDED = f"x{COLUMN}"

# Search range and steps: 9 halvings of 128 mV leave 0.25 mV. A cell that holds its bit at the top
# is printed at the top and counted in `beyond`.
TOP_MV = 128.0
HALVINGS = 9


def loads_by_node(text):
    """The extracted cell's two load pMOS, by the storage node each pulls up."""
    found = {}
    for instance, drain, _, source, _, model in transistors(text, CELL):
        if "pfet" not in model.lower():
            continue
        nodes = {drain.lower(), source.lower()} & {"q", "qb"}
        if len(nodes) != 1:
            raise SystemExit(f"load {instance} does not sit on exactly one of Q and QB")
        node = nodes.pop()
        if node in found:
            raise SystemExit(f"two loads on {node}: {found[node]} and {instance}")
        found[node] = instance
    if set(found) != {"q", "qb"}:
        raise SystemExit(f"{CELL} has loads on {sorted(found)}, not on both Q and QB")
    return found


def aged_deck(header, netlist, loads, body, shift_q, shift_qb):
    """The fingerprint row at the corner alone, the seeded cell's loads with their gates raised."""
    params = " ".join(f"{name}={farads:.4e}" for name, farads in loads.items())
    return f"""* wadi-print ageing bench, one seed
.include {header}
.include {netlist}
.param {params} shift_q={shift_q:.6e} shift_qb={shift_qb:.6e}
.include {body}
.control
set num_threads=1
tran 0.1n 60n 0 0.25n
echo "corner_done"
quit
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    loads = wire_loads(netlist)

    # The fingerprint bench's own bits at the corner and at 1.8 V, 27 C
    log = run_deck(folder, "fingerprint", deck(header, netlist, loads), "nominal_done")
    corner, rest = log.split("corner_done", 1)
    at_corner = measures(corner + "corner_done", "corner_done")
    at_nominal = measures(rest, "nominal_done")
    bit = bit_of(at_corner["q_settled"], at_corner["qb_settled"], vdd)
    enrolled = bit_of(at_nominal["q_settled"], at_nominal["qb_settled"], 1.8)

    # A copy of the run's netlist with a source in series with each load's gate, used by the
    # seeded cell alone, so every device keeps its mismatch draw
    with open(netlist) as handle:
        text = handle.read()
    by_node = loads_by_node(text)
    copy = os.path.join(folder, "aged_cells.spice")
    with open(copy, "w") as handle:
        handle.write(text)
        handle.write(gate_source_copy(text, CELL, AGED_CELL,
                                      {by_node["q"]: "dc {shift_q}", by_node["qb"]: "dc {shift_qb}"}))
    with open(BODY) as handle:
        body_text = swap_cell(handle.read(), SEEDED, CELL, AGED_CELL)
    body = os.path.join(folder, "aged_row.cir")
    with open(body, "w") as handle:
        handle.write(body_text)

    def settles_to(shift_mv, node):
        shifts = {"q": 0.0, "qb": 0.0}
        shifts[node] = shift_mv * 1e-3
        run_log = run_deck(folder, "aged", aged_deck(header, copy, loads, body, shifts["q"], shifts["qb"]),
                           "corner_done")
        found = measures(run_log, "corner_done")
        return bit_or_none(found["q_settled"], found["qb_settled"], vdd)

    # The winner is the load on the node that ends high; a higher gate weakens a pMOS.
    zero = settles_to(0.0, "q")
    winner = "q" if bit == 1 else "qb"
    if settles_to(TOP_MV, winner) == bit:
        critical, beyond = TOP_MV, 1
    else:
        low, high = 0.0, TOP_MV
        for _ in range(HALVINGS):
            middle = 0.5 * (low + high)
            if settles_to(middle, winner) == bit:
                low = middle
            else:
                high = middle
        critical, beyond = high, 0

    print(f"bit = {bit}")
    print(f"flip = {int(bit != enrolled)}")
    print(f"zero_errors = {int(zero != bit)}")
    print(f"critical_mv = {critical:.3f}")
    print(f"beyond = {beyond}")


if __name__ == "__main__":
    main()
