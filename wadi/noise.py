"""Trip points of a half-cell and the Hamming distance that noise adds to a mismatch decision."""

import math

from .waves import WaveError


def trip_point(sweep, output):
    """Input voltage at which an inverting half-cell's output equals its input."""
    if len(sweep) != len(output) or len(sweep) < 2:
        raise WaveError("sweep and output differ in length or are too short")
    for index in range(1, len(sweep)):
        before = output[index - 1] - sweep[index - 1]
        after = output[index] - sweep[index]
        if before > 0 >= after:
            return sweep[index - 1] + before / (before - after) * (sweep[index] - sweep[index - 1])
    raise WaveError("output never falls through the input")


def flip_fraction(sigma_noise, sigma_offset, steps=4000):
    """Chance that two noisy decisions of one cell differ, averaged over a normal offset.

    A cell with offset x decides against it with p = Phi(-|x| / sigma_noise), so two regenerations
    differ with 2 p (1 - p). The average over x ~ N(0, sigma_offset) is taken by the midpoint rule
    out to eight sigmas.
    """
    if sigma_noise < 0 or sigma_offset <= 0:
        raise ValueError("noise must not be negative and the offset spread must be positive")
    if sigma_noise == 0:
        return 0.0
    total = 0.0
    width = 8.0 / steps
    for index in range(steps):
        z = (index + 0.5) * width
        p = 0.5 * math.erfc(z * sigma_offset / sigma_noise / math.sqrt(2))
        total += 2 * p * (1 - p) * math.exp(-z * z / 2) * width
    return 2 * total / math.sqrt(2 * math.pi)
