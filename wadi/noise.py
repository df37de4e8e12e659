"""The latch's noise at its metastable point, and the Hamming distance it adds to a mismatch decision."""

import math


def tie_admittance(real, imaginary, frequency):
    """Regenerative conductance gm - go and node capacitance C of a latch whose Q and QB are tied.

    A unit voltage across the tie drives I = ((gm - go) - jwC) / 2 through it, so a cell that does
    not regenerate (no positive real part) or a capacitance that is not positive is an error.
    """
    if frequency <= 0:
        raise ValueError(f"frequency {frequency} must be positive")
    conductance = 2 * real
    capacitance = -2 * imaginary / (2 * math.pi * frequency)
    if conductance <= 0 or capacitance <= 0:
        raise ValueError(f"tie admittance {real} {imaginary}j does not regenerate")
    return conductance, capacitance


def latch_noise(density, conductance, capacitance):
    """Noise sigma of a regenerating latch, referred to the split between Q and QB.

    The tie carries half the difference of the two nodes' noise currents, so the difference has
    density 4 S, and a latch that regenerates with tau = C / (gm - go) integrates it to a split of
    variance 4 S tau / (4 C^2) = S tau / C^2.
    """
    if density < 0 or conductance <= 0 or capacitance <= 0:
        raise ValueError(f"density {density}, conductance {conductance} and capacitance {capacitance}")
    return math.sqrt(density * capacitance / conductance) / capacitance


def flip_probability(sigma_noise, sigma_offset):
    """Chance that one noisy decision differs from the noiseless one, over a normal offset."""
    if sigma_noise < 0 or sigma_offset <= 0:
        raise ValueError("noise must not be negative and the offset spread must be positive")
    return math.atan(sigma_noise / sigma_offset) / math.pi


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
