#!/usr/bin/env python3
"""Noise bench: the latch estimate of the within-class Hamming distance that device noise adds."""

import math
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.noise import flip_fraction, flip_probability, latch_noise, tie_admittance  # noqa: E402

CELLS = 256
NOISE_CELLS = 16
VBC_SHARE = 0.75
AC_FREQUENCY = 10e6
NOISE_FREQUENCY = 1e9


def latch_deck(header, netlist, cells, noise_cells):
    """CELLS cells held at their metastable point (VBC at three quarters of the supply, wordline low,
    bitlines at ground, Q and QB tied through a 0 V source). The tie's DC current is a cell's
    mismatch, its admittance gives the regeneration time constant and node capacitance, and the
    first NOISE_CELLS ties' current densities are the noise that the latch integrates."""
    lines = [f"* wadi-print noise bench: {cells} cells at their metastable point", f".include {header}",
             f".include {netlist}", ".option sparse", "Vdd vdd 0 {vdd}", f"Vvbc vbc 0 {{{VBC_SHARE}*vdd}}",
             "Vwl wl 0 0", "Vbl bl 0 0"]
    for cell in range(cells):
        lines += [f"X{cell} bl bl wl vbc vdd 0 wadi_cell", f"Vtie{cell} x{cell}.q x{cell}.qb dc 0 ac 1"]
    lines += [f"Hsense{cell} sense{cell} 0 Vtie{cell} 1" for cell in range(noise_cells)]
    ties = [f"i(vtie{cell})" for cell in range(cells)]
    # KLU breaks .noise, so this deck goes back to the default solver. Every tie carries a unit AC
    # voltage at once, which is fine because the cells share only ideal sources.
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(ties),
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "print " + " ".join(f"real({tie})" for tie in ties),
              "print " + " ".join(f"imag({tie})" for tie in ties)]
    for cell in range(noise_cells):
        lines += [f"noise v(sense{cell}) Vtie{cell} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                  f"let density{cell} = onoise_spectrum^2", f"print density{cell}"]
    lines += ['echo "latch_done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittances(log, cells):
    return [tie_admittance(printed(log, f"real(i(vtie{cell}))"), printed(log, f"imag(i(vtie{cell}))"), AC_FREQUENCY)
            for cell in range(cells)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Offsets of many cells in one operating point, then the noise of a few in a deck of their own,
    # because every .noise run solves the whole deck
    log = run_deck(folder, "offsets", latch_deck(header, netlist, CELLS, 0), "latch_done")
    cells = admittances(log, CELLS)
    # a cell's offset, referred to the split between Q and QB, is 2 I / (gm - go)
    offsets = [2 * printed(log, f"i(vtie{cell})") / conductance for cell, (conductance, _) in enumerate(cells)]

    log = run_deck(folder, "noise", latch_deck(header, netlist, NOISE_CELLS, NOISE_CELLS), "latch_done")
    if "has no AC value" in log:
        raise SystemExit(f"a noise run had no input, see {folder}/noise.log")
    noisy_cells = admittances(log, NOISE_CELLS)
    noises = [latch_noise(printed(log, f"density{cell}"), *noisy_cells[cell]) for cell in range(NOISE_CELLS)]

    sigma_offset = statistics.stdev(offsets)
    sigma_noise = math.sqrt(statistics.fmean(noise * noise for noise in noises))
    print(f"offset_sigma_mv = {1000 * sigma_offset:.3f}")
    print(f"noise_sigma_uv = {1e6 * sigma_noise:.2f}")
    print(f"tau_ps = {1e12 * statistics.median(capacitance / conductance for conductance, capacitance in cells):.1f}")
    print(f"node_c_ff = {1e15 * statistics.median(capacitance for _, capacitance in cells):.3f}")
    print(f"flip_probability_pct = {100 * flip_probability(sigma_noise, sigma_offset):.4f}")
    print(f"noise_hd_pct = {100 * flip_fraction(sigma_noise, sigma_offset):.4f}")


if __name__ == "__main__":
    main()
