"""Fraction of ones over a large seed set, with its 95% interval.

python3 -m wadi.bias FOLDER reads every run folder under FOLDER (signoff's spec/fingerprint) and
prints the count of seeds, the fraction of ones and the Wilson score interval.
"""

import math
import os
import re
import sys

from .stats import ones_fraction


def wilson_interval(ones, count, z=1.96):
    """Wilson score interval of a binomial proportion, as (low, high)."""
    if count <= 0 or not 0 <= ones <= count:
        raise ValueError(f"{ones} ones out of {count}")
    share = ones / count
    centre = share + z * z / (2 * count)
    spread = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count))
    scale = 1 + z * z / count
    return (centre - spread) / scale, (centre + spread) / scale


def bit_of_run(folder):
    """The bit that one fingerprint run printed; a run that printed none, or two, is an error."""
    path = os.path.join(folder, "command.log")
    with open(path) as handle:
        found = re.findall(r"^bit = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise ValueError(f"{path}: no single bit printed")
    return int(found[0])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m wadi.bias FOLDER")
    runs = sorted(name for name in os.listdir(argv[1]) if "_sample_" in name)
    if not runs:
        raise SystemExit(f"no runs under {argv[1]}")
    bits = [bit_of_run(os.path.join(argv[1], name)) for name in runs]
    low, high = wilson_interval(sum(bits), len(bits))
    print(f"seeds = {len(bits)}")
    print(f"ones_fraction = {ones_fraction(bits):.4f}")
    print(f"interval_95 = {low:.4f} to {high:.4f}")


if __name__ == "__main__":
    main(sys.argv)
