"""Each cell's flip chance from its split, and the identity's figures over many seeds.

python3 -m wadi.enrolment fit --fit NAME=FOLDER:CORNER[:FIRST-LAST] ... --check ... --table FILE fits
the split's noise sigma of each named condition on the noisy bench's runs given with --fit, checks it
on those given with --check, and writes the sigmas to FILE.
python3 -m wadi.enrolment flips FOLDER CORNER TABLE FILE writes the model's flip file of a corner.
python3 -m wadi.enrolment figures FOLDER CORNER... --sigmas TABLE gives the identity's figures from
the fingerprint bench's runs.
"""

import argparse
import math
import re
import sys

import numpy as np

from .bias import wilson_interval
from .failure import (CELLS, best_threshold, binomial_stable, choose_code, counted_rates, design,
                      design_count, error_bound, largest_error, _fit)
from .flips import cell_flips, runs_by_corner
from .identity import REGENERATIONS

ROWS = 16

# Half-width in log-likelihood of a 95% interval of one parameter (chi-square of one degree, halved)
HALF_CHI2_95 = 1.920729

# The likelihood is searched for sigma over this span, in mV of split
SIGMA_SPAN_MV = (0.01, 1000.0)

# Reconstructions that identification draws for each die
IDENTIFICATION_DRAWS = 1000

# Enrollment is at 1.8 V and 27 C, where the typical corner sits, so its sigma serves both
TYPICAL = "tt"


class EnrolmentError(ValueError):
    pass


# Flip chance of one cell

def flip_chance(split_mv, sigma_mv):
    """Chance that a noisy regeneration leaves the noiseless bit, for a cell whose split 1 ns after
    release is SPLIT_MV without noise, when noise spreads that split by SIGMA_MV."""
    if not sigma_mv > 0:
        raise EnrolmentError(f"sigma {sigma_mv} mV must be positive")
    return 0.5 * math.erfc(abs(split_mv) / (sigma_mv * math.sqrt(2)))


def _cells(cells):
    cells = list(cells)
    if not cells:
        raise EnrolmentError("no cells")
    for split, flips, runs in cells:
        if not math.isfinite(split) or runs < 1 or not 0 <= flips <= runs or flips != int(flips):
            raise EnrolmentError(f"cell with split {split} mV, {flips} flips of {runs}")
    return cells


def log_likelihood(cells, sigma_mv):
    """Log-likelihood of the flips seen, each (split_mv, flips, runs), at one sigma."""
    total = 0.0
    for split, flips, runs in _cells(cells):
        chance = min(max(flip_chance(split, sigma_mv), 1e-300), 1 - 1e-16)
        total += flips * math.log(chance) + (runs - flips) * math.log1p(-chance)
    return total


def _golden_peak(function, low, high, steps=200):
    """Argument of the peak of a function of one peak over LOW to HIGH, by golden-section search."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc >= fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def _crossing(function, inside, outside, level, steps=100):
    """Where FUNCTION falls through LEVEL between INSIDE (above it) and OUTSIDE (below it)."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        inside, outside = (middle, outside) if function(middle) > level else (inside, middle)
    return (inside + outside) / 2


def fit_sigma(cells, span=SIGMA_SPAN_MV):
    """(sigma, low, high) in mV: the most likely sigma of the flips seen and its 95% likelihood interval.

    An end of the interval that the span does not close is returned as that end of the span.
    """
    cells = _cells(cells)
    if not any(flips for _, flips, _ in cells):
        raise EnrolmentError("no cell flipped, so the flips give sigma no lower bound")
    likelihood = lambda log_sigma: log_likelihood(cells, math.exp(log_sigma))
    low, high = math.log(span[0]), math.log(span[1])
    best = _golden_peak(likelihood, low, high)
    level = likelihood(best) - HALF_CHI2_95
    below = low if likelihood(low) > level else _crossing(likelihood, best, low, level)
    above = high if likelihood(high) > level else _crossing(likelihood, best, high, level)
    return math.exp(best), math.exp(below), math.exp(above)


def count_distribution(cells, sigma_mv):
    """Chance of each total count of flips that SIGMA_MV predicts for CELLS, each cell binomial."""
    total = [1.0]
    for split, _, runs in _cells(cells):
        chance = flip_chance(split, sigma_mv)
        for _ in range(runs):
            total = [(total[count] if count < len(total) else 0.0) * (1 - chance)
                     + (total[count - 1] * chance if count else 0.0) for count in range(len(total) + 1)]
    return total


def count_interval(cells, sigma_mv, confidence=0.95):
    """(low, high): the central interval of the count of flips that holds CONFIDENCE of its chance."""
    distribution = count_distribution(cells, sigma_mv)
    tail = (1 - confidence) / 2
    below, low = 0.0, 0
    while below + distribution[low] <= tail:
        below += distribution[low]
        low += 1
    above, high = 0.0, len(distribution) - 1
    while above + distribution[high] <= tail:
        above += distribution[high]
        high -= 1
    return low, high


def expected_flips(cells, sigma_mv):
    """(mean, standard deviation) of the count of flips that SIGMA_MV predicts for CELLS."""
    mean = variance = 0.0
    for split, _, runs in _cells(cells):
        chance = flip_chance(split, sigma_mv)
        mean += runs * chance
        variance += runs * chance * (1 - chance)
    return mean, math.sqrt(variance)


# Runs of the benches

def noisy_cells(folder, corner, seeds=None):
    """(split_mv, flips, runs) of the noisy bench's runs of CORNER under FOLDER, by seed; SEEDS picks some."""
    found = {}
    for sample, figures in runs_by_corner(folder).get(corner, []):
        if seeds is not None and sample not in seeds:
            continue
        if "split_mv" not in figures:
            raise EnrolmentError(f"{folder} {corner} sample {sample}: no split_mv")
        try:
            flips, runs = cell_flips(figures)
        except ValueError as error:
            raise EnrolmentError(f"{folder} {corner} sample {sample}: {error}") from None
        found[sample] = (figures["split_mv"], flips, runs)
    if not found:
        raise EnrolmentError(f"no noisy runs of {corner} under {folder}")
    return found


FINGERPRINT_FIGURES = ("flip", "bit", "split_mv", "nominal_split_mv")


def fingerprint_cells(folder, corner):
    """The fingerprint bench's figures of every seed of CORNER under FOLDER, in seed order, as arrays."""
    runs = runs_by_corner(folder).get(corner)
    if not runs:
        raise EnrolmentError(f"no fingerprint runs of {corner} under {folder}")
    # a run with --seed numbers its samples from an offset of its own
    samples = [sample for sample, _ in runs]
    if samples != list(range(samples[0], samples[0] + len(samples))):
        raise EnrolmentError(f"{corner}: the seeds under {folder} have a gap")
    columns = {name: [] for name in FINGERPRINT_FIGURES}
    for sample, figures in runs:
        for name in FINGERPRINT_FIGURES:
            if name not in figures:
                raise EnrolmentError(f"{corner} sample {sample}: no {name}")
            columns[name].append(figures[name])
    if any(value not in (0.0, 1.0) for name in ("flip", "bit") for value in columns[name]):
        raise EnrolmentError(f"{corner}: a flip or bit other than 0 or 1")
    return {name: np.array(values) for name, values in columns.items()}


# The model's flip file

def flip_file_text(splits_mv, sigma_mv, corner, source):
    """The timed model's flip file: line r holds the flip chances in parts per million of row r."""
    if len(splits_mv) != ROWS * ROWS:
        raise EnrolmentError(f"{len(splits_mv)} splits, not {ROWS * ROWS}")
    lines = [f"# Generated by python3 -m wadi.enrolment flips from {source}; do not edit.",
             f"# Line r is row r, entry c is column c: the chance in parts per million that one regeneration",
             f"# of the cell of seed 16 r + c + 1 gives the other bit than its noiseless one at {corner},",
             f"# from its split 1 ns after release and a split noise sigma of {sigma_mv:.3f} mV."]
    for row in range(ROWS):
        chances = [round(1e6 * flip_chance(split, sigma_mv)) for split in splits_mv[ROWS * row:ROWS * (row + 1)]]
        lines.append(" ".join(str(chance) for chance in chances))
    return "\n".join(lines) + "\n"


# Enrollment and reconstruction drawn over the seeds

def enrol_and_reconstruct(nominal_chance, corner_chance, corner_flip, generator, regenerations=REGENERATIONS):
    """One enrollment of every cell at 1.8 V and 27 C by REGENERATIONS noisy regenerations, and one
    reconstruction at the corner.

    NOMINAL_CHANCE and CORNER_CHANCE are each cell's flip chances there, CORNER_FLIP whether its
    noiseless bit at the corner differs from the one at 1.8 V and 27 C. Bits are drawn relative to the
    noiseless bit at 1.8 V and 27 C. Returns (masked, majority, reconstructed), each a 0/1 array.
    """
    nominal_chance, corner_chance = np.asarray(nominal_chance, float), np.asarray(corner_chance, float)
    corner_flip = np.asarray(corner_flip).astype(int)
    if not nominal_chance.shape == corner_chance.shape == corner_flip.shape or regenerations % 2 == 0:
        raise EnrolmentError("one chance and one flip a cell, and an odd count of regenerations")
    draws = (generator.random((regenerations, len(nominal_chance))) < nominal_chance).astype(int)
    ones = draws.sum(axis=0)
    masked = ((ones > 0) & (ones < regenerations)).astype(int)
    majority = (2 * ones > regenerations).astype(int)
    reconstructed = corner_flip ^ (generator.random(len(corner_chance)) < corner_chance).astype(int)
    return masked, majority, reconstructed


def farther_from_half(low, high):
    """The end of an interval of the fraction of ones that gives the least min-entropy."""
    return low if abs(low - 0.5) > abs(high - 0.5) else high


def corner_figures(cells, nominal_sigma, corner_sigma, seed):
    """Counts of one corner's enrollment and reconstruction over all its seeds."""
    nominal = [flip_chance(split, nominal_sigma) for split in cells["nominal_split_mv"]]
    at_corner = [flip_chance(split, corner_sigma) for split in cells["split_mv"]]
    masked, majority, reconstructed = enrol_and_reconstruct(nominal, at_corner, cells["flip"],
                                                            np.random.default_rng(seed))
    stable = masked == 0
    nominal_bits = cells["bit"].astype(int) ^ cells["flip"].astype(int)
    seeds = len(masked)
    dies = seeds // CELLS
    return {
        "seeds": seeds,
        "masked": int(masked.sum()),
        "stable": int(stable.sum()),
        "errors": int((reconstructed[stable] != majority[stable]).sum()),
        "corner_flips": int(cells["flip"].sum()),
        "stable_corner_flips": int(cells["flip"][stable].sum()),
        "expected_errors": float(np.sum(np.where(cells["flip"][stable] == 1, 1 - np.array(at_corner)[stable],
                                                 np.array(at_corner)[stable]))),
        "ones": int(nominal_bits.sum()),
        "die_masks": [int(masked[CELLS * die:CELLS * (die + 1)].sum()) for die in range(dies)],
    }


def within_class(cells, nominal_sigma, corner_sigma, draws, seed):
    """Hamming distances of each die's noisy regeneration at the corner from a noisy one at 1.8 V and
    27 C, DRAWS of them a die."""
    generator = np.random.default_rng(seed)
    nominal = np.array([flip_chance(split, nominal_sigma) for split in cells["nominal_split_mv"]])
    at_corner = np.array([flip_chance(split, corner_sigma) for split in cells["split_mv"]])
    flip = cells["flip"].astype(int)
    distances = []
    for die in range(len(flip) // CELLS):
        part = slice(CELLS * die, CELLS * (die + 1))
        for _ in range(draws):
            reference = generator.random(CELLS) < nominal[part]
            response = flip[part] ^ (generator.random(CELLS) < at_corner[part])
            distances.append(int(np.sum(reference != response)))
    return distances


def between_class(responses):
    """Hamming distances between every two responses of different dies. RESPONSES maps (corner, die)
    to its bits; a die at two corners has the same mismatch, so it is never paired with itself."""
    keys = sorted(responses)
    return [int(np.sum(responses[a] != responses[b])) for index, a in enumerate(keys) for b in keys[index + 1:]
            if a[1] != b[1]]


# Command line

def _named_folder(text):
    """NAME=FOLDER:CORNER or NAME=FOLDER:CORNER:SEEDS, SEEDS as FIRST-LAST."""
    name, equals, rest = text.partition("=")
    parts = rest.split(":")
    if not equals or len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FOLDER:CORNER[:FIRST-LAST]")
    seeds = None
    if len(parts) == 3:
        match = re.fullmatch(r"(\d+)-(\d+)", parts[2])
        if not match:
            raise argparse.ArgumentTypeError(f"{parts[2]!r} is not FIRST-LAST")
        seeds = range(int(match.group(1)), int(match.group(2)) + 1)
    return name, parts[0], parts[1], seeds


def read_sigmas(path):
    """The fit's table: each condition's (sigma, low, high) in mV, by name."""
    sigmas = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            try:
                values = tuple(float(word) for word in words[1:])
            except ValueError:
                values = ()
            if len(words) != 4 or len(values) != 3 or not 0 < values[1] <= values[0] <= values[2]:
                raise EnrolmentError(f"{path} line {number}: not NAME SIGMA LOW HIGH")
            if words[0] in sigmas:
                raise EnrolmentError(f"{path}: {words[0]} given twice")
            sigmas[words[0]] = values
    return sigmas


def command_fit(options):
    """Fit each condition on its FIT seeds and check the fit on its CHECK seeds."""
    fits, checks = {}, {}
    for name, folder, corner, seeds in options.fit:
        fits.setdefault(name, {}).update({(folder, seed): cell for seed, cell in
                                          noisy_cells(folder, corner, seeds).items()})
    for name, folder, corner, seeds in options.check:
        checks.setdefault(name, {}).update({(folder, seed): cell for seed, cell in
                                            noisy_cells(folder, corner, seeds).items()})
    table = ["# Generated by python3 -m wadi.enrolment fit: condition, split noise sigma and its 95% interval, mV"]
    for name, found in fits.items():
        cells = list(found.values())
        sigma, low, high = fit_sigma(cells)
        table.append(f"{name} {sigma:.4f} {low:.4f} {high:.4f}")
        print(f"{name} fit: {len(cells)} cells, {sum(runs for *_, runs in cells)} regenerations, "
              f"{sum(flips for _, flips, _ in cells)} flips")
        print(f"{name} sigma_mv = {sigma:.3f}")
        print(f"{name} sigma_interval_mv = {low:.3f} to {high:.3f}")
        if name in checks:
            overlap = {seed for _, seed in found} & {seed for _, seed in checks[name]}
            if overlap:
                raise SystemExit(f"{name}: seeds {sorted(overlap)[:5]} are in the fit and in the check")
            held = list(checks[name].values())
            seen = sum(flips for _, flips, _ in held)
            print(f"{name} check: {len(held)} cells, {sum(runs for *_, runs in held)} regenerations, "
                  f"{seen} flips seen")
            for label, value in (("sigma", sigma), ("upper", high)):
                mean, _ = expected_flips(held, value)
                least, most = count_interval(held, value)
                verdict = "inside" if least <= seen <= most else "outside"
                print(f"{name} check at {label} {value:.3f} mV: {mean:.2f} expected, 95% from {least} "
                      f"to {most}, {seen} seen, {verdict}")
    with open(options.table, "w") as handle:
        handle.write("\n".join(table) + "\n")


def command_flips(options):
    cells = fingerprint_cells(options.folder, options.corner)
    if len(cells["split_mv"]) < ROWS * ROWS:
        raise SystemExit(f"{options.corner}: {len(cells['split_mv'])} seeds, not {ROWS * ROWS}")
    # the upper end of the interval, which every check of the fits holds or overestimates
    sigma = read_sigmas(options.sigmas).get(options.corner)
    if sigma is None:
        raise SystemExit(f"no sigma for {options.corner} in {options.sigmas}")
    text = flip_file_text(cells["split_mv"][:ROWS * ROWS], sigma[2], options.corner,
                          f"the fingerprint bench at {options.corner}, seeds 1 to 256 (make model-bits)")
    with open(options.file, "w") as handle:
        handle.write(text)


def command_figures(options):
    """The identity's figures at each corner from the 2,048-seed fingerprint runs, with each split
    noise sigma at the upper end of its interval."""
    sigmas = {name: high for name, (_, _, high) in read_sigmas(options.sigmas).items()}
    sigmas[f"{TYPICAL}_nominal"] = sigmas.get(TYPICAL)
    figures, responses, cells_by_corner = {}, {}, {}
    for corner in options.corners:
        for needed in (corner, f"{corner}_nominal"):
            if sigmas.get(needed) is None:
                raise SystemExit(f"no sigma for {needed}")
        cells = fingerprint_cells(options.folder, corner)
        if len(cells["flip"]) < 2048 or len(cells["flip"]) % CELLS:
            raise SystemExit(f"{corner}: {len(cells['flip'])} seeds, not a whole count of dies of at least 2,048")
        cells_by_corner[corner] = cells
        figures[corner] = corner_figures(cells, sigmas[f"{corner}_nominal"], sigmas[corner], options.seed)
        nominal_bits = cells["bit"].astype(int) ^ cells["flip"].astype(int)
        for die in range(len(nominal_bits) // CELLS):
            responses[(corner, die)] = nominal_bits[CELLS * die:CELLS * (die + 1)]

    # Every rate at its upper 95% bound, the fraction of ones at the end that gives the least entropy
    bounds = {}
    for corner, counts in figures.items():
        low, high = wilson_interval(counts["ones"], counts["seeds"])
        bounds[corner] = (error_bound(counts["errors"], counts["stable"]),
                          error_bound(counts["masked"], counts["seeds"]), farther_from_half(low, high))
        print(f"{corner}: {counts['seeds']} seeds, {counts['masked']} masked, {counts['stable']} stable, "
              f"{counts['errors']} stable bits in error (expected {counts['expected_errors']:.2f}), "
              f"{counts['corner_flips']} corner flips of which {counts['stable_corner_flips']} unmasked, "
              f"{counts['ones']} ones")
        print(f"{corner} die_masks = {' '.join(str(count) for count in counts['die_masks'])}")
        error, mask, ones = bounds[corner]
        print(f"{corner} error_bound = {error:.5f}")
        print(f"{corner} mask_bound = {mask:.5f}")
        print(f"{corner} ones_for_entropy = {ones:.4f}")
        print(f"{corner} design_count = {design_count(binomial_stable(mask))}")

    # One code for every corner, sized on the worst bounds
    error = max(bound[0] for bound in bounds.values())
    mask = max(bound[1] for bound in bounds.values())
    ones = min((bound[2] for bound in bounds.values()), key=lambda value: -abs(value - 0.5))
    chosen, met = choose_code(error, binomial_stable(mask), ones, options.target)
    print(f"sizing: error bound {error:.5f}, mask bound {mask:.5f}, ones {ones:.4f}")
    print(f"code {chosen.code}, {chosen.code.cells} cells")
    print(f"target_met = {int(met)}")
    print(f"identity_bits = {chosen.identity_bits:.1f}")
    for target in (options.target, options.goal):
        print(f"largest error bound that gives 64 bits at {target:g}: "
              f"{largest_error(binomial_stable(mask), ones, target):.5f}")
    for corner, (error, mask, ones) in bounds.items():
        result = design(chosen.code, error, binomial_stable(mask), ones)
        print(f"{corner} failure_rate = {result.failure:.3g}")
        print(f"{corner} identity_bits = {result.identity_bits:.1f}")
        print(f"{corner} shortfall = {result.shortfall:.3g}")

    # Identification with the raw bits, within-class at the worst corner
    within = {corner: within_class(cells_by_corner[corner], sigmas[f"{corner}_nominal"], sigmas[corner],
                                   options.draws, options.seed + 1) for corner in options.corners}
    for corner, distances in within.items():
        print(f"{corner} within_class_mean = {np.mean(distances):.3f} of {CELLS}")
    worst = max(within, key=lambda corner: np.mean(within[corner]))
    between = between_class(responses)
    intra_fit, inter_fit = _fit(within[worst]), _fit(between)
    threshold, acceptance, rejection = best_threshold(within[worst], between)
    counted = counted_rates(within[worst], between, threshold)
    print(f"identification: within-class at {worst}, {len(within[worst])} distances, "
          f"mean {intra_fit[0]:.3f} sigma {intra_fit[1]:.3f}")
    print(f"identification: between-class, {len(between)} distances, mean {inter_fit[0]:.3f} "
          f"sigma {inter_fit[1]:.3f}")
    print(f"threshold = {threshold}")
    print(f"false_acceptance = {acceptance:.3g}")
    print(f"false_rejection = {rejection:.3g}")
    print(f"counted: false acceptance {counted[0]:.3g}, false rejection {counted[1]:.3g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wadi.enrolment")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit")
    fit.add_argument("--fit", type=_named_folder, action="append", required=True,
                     help="NAME=FOLDER:CORNER[:FIRST-LAST], noisy runs to fit on")
    fit.add_argument("--check", type=_named_folder, action="append", default=[],
                     help="NAME=FOLDER:CORNER[:FIRST-LAST], noisy runs to check on")
    fit.add_argument("--table", required=True, help="file for the fitted sigmas")
    flips = commands.add_parser("flips")
    flips.add_argument("folder")
    flips.add_argument("corner")
    flips.add_argument("sigmas", help="the fit's table")
    flips.add_argument("file")
    figures = commands.add_parser("figures")
    figures.add_argument("folder")
    figures.add_argument("corners", nargs="+")
    figures.add_argument("--sigmas", required=True, help="the fit's table, with each corner and CORNER_nominal")
    figures.add_argument("--seed", type=int, default=1)
    figures.add_argument("--draws", type=int, default=IDENTIFICATION_DRAWS)
    figures.add_argument("--target", type=float, default=1e-6)
    figures.add_argument("--goal", type=float, default=1e-9)
    options = parser.parse_args(argv[1:])
    try:
        {"fit": command_fit, "flips": command_flips, "figures": command_figures}[options.command](options)
    except (EnrolmentError, OSError, ValueError) as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main(sys.argv)
