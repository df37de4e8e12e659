#!/usr/bin/env python3
"""Noise bench: the latch estimate of the within-class Hamming distance that device noise adds."""

import math
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import printed, run_deck  # noqa: E402
from wadi.noise import (flicker_corner, flicker_share, flicker_share_1f, flip_fraction, flip_probability,  # noqa: E402
                        latch_noise, tie_admittance)
from wadi.noisy import transistors  # noqa: E402
from wadi.waves import column, read_wrdata  # noqa: E402

CELLS = 256
NOISE_CELLS = 16
VBC_SHARE = 0.75
AC_FREQUENCY = 10e6
NOISE_FREQUENCY = 1e9

# Flicker sweep from below one over ten years to well past ff's band, four points a decade
SWEEP = "dec 4 1e-9 1e12"


def latch_deck(header, netlist, cells, noise_cells, devices=()):
    """CELLS cells held at their metastable point (VBC at three quarters of the supply, wordline low,
    bitlines at ground, Q and QB tied through a 0 V source). The tie's DC current is a cell's
    mismatch, its admittance gives the regeneration time constant and node capacitance, and the
    first NOISE_CELLS ties' current densities are the noise that the latch integrates. With the
    cell's DEVICES, each noise cell's flicker is swept too and written to flickerN.txt."""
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
        if devices:
            # the spectra sit in the plot before the integrated noise that the sweep leaves current
            flicker = " + ".join(f"onoise.m.x{cell}.{instance}.m{model.lower()}.1overf^2"
                                 for instance, *_, model in devices)
            lines += [f"noise v(sense{cell}) Vtie{cell} {SWEEP} 1", "setplot previous",
                      f"let flicker{cell} = {flicker}", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata flicker{cell}.txt flicker{cell}"]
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

    with open(netlist) as handle:
        devices = transistors(handle.read(), "wadi_cell")
    log = run_deck(folder, "noise", latch_deck(header, netlist, NOISE_CELLS, NOISE_CELLS, devices), "latch_done")
    if "has no AC value" in log or "Error" in log:
        raise SystemExit(f"a noise run failed, see {folder}/noise.log")
    noisy_cells = admittances(log, NOISE_CELLS)
    densities = [printed(log, f"density{cell}") for cell in range(NOISE_CELLS)]
    noises = [latch_noise(densities[cell], *noisy_cells[cell]) for cell in range(NOISE_CELLS)]

    # Flicker against the thermal density of each noise cell, pooled over the cells' thermal variances
    corners, shares, estimates = [], [], []
    for cell, ((conductance, capacitance), density) in enumerate(zip(noisy_cells, densities)):
        sweep = read_wrdata(os.path.join(folder, f"flicker{cell}.txt"))
        frequencies, flicker = column(sweep, "frequency"), column(sweep, f"flicker{cell}")
        tau = capacitance / conductance
        corners.append(flicker_corner(frequencies, flicker, density))
        shares.append(flicker_share(frequencies, flicker, density, tau))
        estimates.append(flicker_share_1f(corners[-1], tau))
    weights = [noise * noise for noise in noises]
    pooled = lambda values: sum(value * weight for value, weight in zip(values, weights)) / sum(weights)

    sigma_offset = statistics.stdev(offsets)
    sigma_noise = math.sqrt(statistics.fmean(noise * noise for noise in noises))
    print(f"offset_sigma_mv = {1000 * sigma_offset:.3f}")
    print(f"noise_sigma_uv = {1e6 * sigma_noise:.2f}")
    print(f"tau_ps = {1e12 * statistics.median(capacitance / conductance for conductance, capacitance in cells):.1f}")
    print(f"node_c_ff = {1e15 * statistics.median(capacitance for _, capacitance in cells):.3f}")
    print(f"flip_probability_pct = {100 * flip_probability(sigma_noise, sigma_offset):.4f}")
    print(f"noise_hd_pct = {100 * flip_fraction(sigma_noise, sigma_offset):.4f}")
    print(f"flicker_corner_hz = {statistics.median(corners):.4g}")
    print(f"flicker_share = {pooled(shares):.4f}")
    print(f"flicker_share_1f = {pooled(estimates):.4f}")


if __name__ == "__main__":
    main()
