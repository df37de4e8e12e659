#!/usr/bin/env python3
"""Capacitance on Q and on QB of the cell, from its netlist with every node held at 0 V.

Prints each node's wiring capacitance (the netlist's capacitors), its total from a small-signal run
(wiring, junctions and gates), and the imbalance of the totals in percent of their mean.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.netlist import net_capacitance  # noqa: E402

FREQUENCY = 1e6


def deck(header, netlist):
    # 1 V at 1 MHz on one node, every other node held: the current is 2 pi f C.
    # The other storage node must be held too, because the kit's transcapacitances are not
    # reciprocal and a floating node would load Q and QB unequally.
    return f"""* wadi-print cell symmetry
.include {header}
.include {netlist}
Vbl bl 0 0
Vblb blb 0 0
Vwl wl 0 0
Vvbc vbc 0 0
Vvdd vdd 0 0
X1 bl blb wl vbc vdd 0 wadi_cell
Vq x1.q 0 dc 0 ac 1
Vqb x1.qb 0 dc 0 ac 0
.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let current_q = mag(i(vq))
print current_q
alter vq acmag=0
alter vqb acmag=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let current_qb = mag(i(vqb))
print current_qb
echo "symmetry_done"
quit
.endc
.end
"""


def node_farads(log, source):
    return printed(log, source) / (2 * math.pi * FREQUENCY)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        text = handle.read()
    log = run_deck(folder, "symmetry", deck(os.environ["SIGNOFF_HEADER"], netlist), "symmetry_done")

    total_q, total_qb = node_farads(log, "current_q"), node_farads(log, "current_qb")
    print(f"cq_wire_ff = {net_capacitance(text, 'wadi_cell', 'Q') * 1e15:.4f}")
    print(f"cqb_wire_ff = {net_capacitance(text, 'wadi_cell', 'QB') * 1e15:.4f}")
    print(f"cq_ff = {total_q * 1e15:.4f}")
    print(f"cqb_ff = {total_qb * 1e15:.4f}")
    print(f"imbalance_pct = {200 * abs(total_q - total_qb) / (total_q + total_qb):.3f}")


if __name__ == "__main__":
    main()
