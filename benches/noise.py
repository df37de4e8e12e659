#!/usr/bin/env python3
"""Noise bench: an estimate from .noise of the within-class Hamming distance that device noise adds.

Transient runs carry no device noise, so the fingerprint bench's HD covers supply and temperature
only. Here the cell's decision is taken as that of its two half-cells at their trip points with VBC
at three quarters of the supply, about where the split forms after release. The mismatch offset is
the spread of the difference between the two halves' trip points over 256 independently drawn
cells (one DC sweep), and the noise is one half-cell's output noise from .noise, referred to its
input through its gain at the trip point, for both halves. The estimate is the chance that two
regenerations of a cell differ, averaged over the offset distribution.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.noise import flip_fraction, trip_point  # noqa: E402
from wadi.snm import mean_sigma  # noqa: E402
from wadi.waves import column, read_wrdata  # noqa: E402

CELLS = 256
VBC_SHARE = 0.75


def offset_deck(header, netlist, vdd):
    lines = [f"* wadi-print noise bench: trip points of {CELLS} cells", f".include {header}",
             f".include {netlist}", "Vdd vdd 0 {vdd}", f"Vvbc vbc 0 {{{VBC_SHARE}*vdd}}",
             "Vsweep in 0 0", "* hold bias: wordline low, bitlines at ground as after the discharge"]
    for cell in range(CELLS):
        lines += [f"XL{cell} in left{cell} 0 0 vbc vdd 0 wadi_half",
                  f"XR{cell} in right{cell} 0 0 vbc vdd 0 wadi_half"]
    vectors = " ".join(f"v(left{cell}) v(right{cell})" for cell in range(CELLS))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc Vsweep 0 {VBC_SHARE * vdd:.4f} 5m", f"wrdata trips.txt {vectors}", 'echo "trips_done"',
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, vdd):
    # KLU breaks .noise, so this run goes back to the default solver. The half-cell is biased at
    # its own trip point, found by a sweep of the same instance.
    return f"""* wadi-print noise bench: one half-cell at its trip point
.include {header}
.include {netlist}
.option sparse
Vdd vdd 0 {{vdd}}
Vvbc vbc 0 {{{VBC_SHARE}*vdd}}
Vin in 0 DC 0 AC 1
XH in out 0 0 vbc vdd 0 wadi_half
.control
set num_threads=1
dc Vin 0 {VBC_SHARE * vdd:.4f} 0.5m
meas dc trip when v(out)=v(in)
alter Vin dc = $&trip
print trip
ac dec 20 1k 100G
let gain = abs(v(out))
print gain[0]
noise v(out) Vin dec 20 1k 100G
setplot noise2
print onoise_total
echo "noise_done"
quit
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    run_deck(folder, "trips", offset_deck(header, netlist, float(os.environ["SIGNOFF_VDD"])), "trips_done")
    table = read_wrdata(os.path.join(folder, "trips.txt"))
    sweep = column(table, "v(in)") if "v(in)" in table else column(table, "v-sweep")
    offsets = [trip_point(sweep, column(table, f"v(left{cell})")) - trip_point(sweep, column(table, f"v(right{cell})"))
               for cell in range(CELLS)]
    _, sigma_offset = mean_sigma(offsets)

    log = run_deck(folder, "noise", noise_deck(header, netlist, float(os.environ["SIGNOFF_VDD"])), "noise_done")
    gain = printed(log, "gain[0]")
    output_noise = printed(log, "onoise_total")
    # both halves, each referred to its input through its own gain
    sigma_noise = math.sqrt(2) * output_noise / gain

    print(f"offset_sigma_mv = {1000 * sigma_offset:.3f}")
    print(f"noise_sigma_uv = {1e6 * sigma_noise:.2f}")
    print(f"half_gain = {gain:.3f}")
    print(f"noise_hd_pct = {100 * flip_fraction(sigma_noise, sigma_offset):.4f}")


if __name__ == "__main__":
    main()
