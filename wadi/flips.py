"""Flip probability of each seeded cell from repeated noisy regenerations, against the latch estimate.

python3 -m wadi.flips NOISY NOISE reads every run folder under NOISY (signoff's spec/noisy, run with
noise_runs of at least 2) and under NOISE (spec/noise), and prints each cell's flip probability and
each corner's means beside the noise bench's estimates.
"""

import os
import re
import statistics
import sys


def run_figures(folder):
    """The NAME = NUMBER lines of one run's command.log; a name printed twice is an error."""
    path = os.path.join(folder, "command.log")
    with open(path) as handle:
        found = re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE)
    figures = {}
    for name, text in found:
        if name in figures:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} = {text} is not a number") from None
    return figures


def runs_by_corner(folder):
    """Run folders under FOLDER by corner, each as (sample, figures), in sample order."""
    corners = {}
    for name in os.listdir(folder):
        match = re.fullmatch(r"([a-z]+)_.*?sample_(\d+)", name)
        if match:
            run = run_figures(os.path.join(folder, name))
            corners.setdefault(match.group(1), []).append((int(match.group(2)), run))
    if not corners:
        raise ValueError(f"no runs under {folder}")
    return {corner: sorted(runs) for corner, runs in corners.items()}


def pair_fraction(flips, runs):
    """Unbiased estimate of 2 p (1 - p), the chance that two regenerations differ, from FLIPS of RUNS."""
    if runs < 2 or not 0 <= flips <= runs:
        raise ValueError(f"{flips} flips of {runs} regenerations")
    return 2 * flips * (runs - flips) / (runs * (runs - 1))


def cell_flips(figures):
    """Flips against the noiseless bit and the count of regenerations of one run."""
    for name in ("flip_probability", "runs"):
        if name not in figures:
            raise ValueError(f"a run printed no {name}")
    runs = figures["runs"]
    flips = figures["flip_probability"] * runs
    if runs != int(runs) or abs(flips - round(flips)) > 1e-6:
        raise ValueError(f"flip probability {figures['flip_probability']} is not a count of {runs} regenerations")
    return round(flips), int(runs)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m wadi.flips NOISY NOISE")
    noisy, estimates = runs_by_corner(argv[1]), runs_by_corner(argv[2])
    for corner, runs in sorted(noisy.items()):
        if corner not in estimates:
            raise SystemExit(f"no noise bench run at {corner}")
        cells = [cell_flips(figures) for _, figures in runs]
        for (sample, _), (flips, count) in zip(runs, cells):
            print(f"{corner} seed {sample}: {flips} of {count} flip")
        probability = statistics.fmean(flips / count for flips, count in cells)
        pairs = statistics.fmean(pair_fraction(flips, count) for flips, count in cells)
        estimate = [figures for _, figures in estimates[corner]]
        print(f"{corner} cells = {len(cells)}")
        print(f"{corner} flip_probability_pct = {100 * probability:.3f}")
        print(f"{corner} estimate_flip_probability_pct = "
              f"{statistics.fmean(figures['flip_probability_pct'] for figures in estimate):.3f}")
        print(f"{corner} pair_hd_pct = {100 * pairs:.3f}")
        print(f"{corner} estimate_hd_pct = {statistics.fmean(figures['noise_hd_pct'] for figures in estimate):.3f}")


if __name__ == "__main__":
    main(sys.argv)
