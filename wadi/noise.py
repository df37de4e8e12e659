"""The latch's noise at its metastable point, and the Hamming distance it adds to a mismatch decision."""

import math

# Flicker is integrated from one over ten years, the life over which an enrollment must hold
FLICKER_LOW = 1 / (10 * 365.25 * 86400)


def tie_capacitance(imaginary, frequency):
    """Node capacitance C of a latch whose Q and QB are tied, from the imaginary part of the
    current that a unit voltage across the tie drives, -wC / 2."""
    if frequency <= 0:
        raise ValueError(f"frequency {frequency} must be positive")
    capacitance = -2 * imaginary / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise ValueError(f"tie susceptance {imaginary} gives no capacitance")
    return capacitance


def tie_admittance(real, imaginary, frequency):
    """Regenerative conductance gm - go and node capacitance C of a latch whose Q and QB are tied.

    A unit voltage across the tie drives I = ((gm - go) - jwC) / 2 through it, so a cell that does
    not regenerate (no positive real part) or a capacitance that is not positive is an error.
    """
    conductance = 2 * real
    if conductance <= 0:
        raise ValueError(f"tie admittance {real} {imaginary}j does not regenerate")
    return conductance, tie_capacitance(imaginary, frequency)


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


def check_sweep(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError(f"{len(frequencies)} frequencies against {len(densities)} densities")
    if any(not math.isfinite(value) or value < 0 for value in densities):
        raise ValueError("a density is negative or not a number")
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must be positive and rising")


def band_integral(frequencies, densities, tau, low=FLICKER_LOW):
    """Integral from LOW up of a density seen through a latch of time constant TAU, which passes
    frequency f by 1 / (1 + (2 pi f tau)^2), the weight that integrates white noise to S / (4 tau).

    The sweep must start at or below LOW and reach ten times the latch's band. The integrand
    f S(f) w(f) is taken by the trapezoid rule in ln f, linear in ln f from LOW to the next point.
    """
    check_sweep(frequencies, densities)
    if tau <= 0 or low <= 0:
        raise ValueError(f"tau {tau} and the lowest frequency {low} must be positive")
    band = 1 / (2 * math.pi * tau)
    if frequencies[0] > low or frequencies[-1] < 10 * band:
        raise ValueError(f"a sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not span "
                         f"{low:g} Hz to ten times the band of {band:g} Hz")
    points = [(math.log(frequency), frequency * density / (1 + (frequency / band) ** 2))
              for frequency, density in zip(frequencies, densities)]
    start = math.log(low)
    above = next(index for index, (position, _) in enumerate(points) if position >= start)
    if above > 0:
        (x0, y0), (x1, y1) = points[above - 1], points[above]
        points = [(start, y0 + (y1 - y0) * (start - x0) / (x1 - x0))] + points[above:]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))


def flicker_corner(frequencies, flicker, thermal):
    """Frequency at which the flicker density falls to the thermal one, interpolated as a power law
    between the sweep's points on either side of the highest crossing."""
    check_sweep(frequencies, flicker)
    if thermal <= 0:
        raise ValueError(f"thermal density {thermal} must be positive")
    if flicker[0] < thermal or flicker[-1] >= thermal:
        raise ValueError("the flicker density does not cross the thermal one within the sweep")
    index = max(index for index, density in enumerate(flicker) if density >= thermal)
    f0, f1 = frequencies[index], frequencies[index + 1]
    s0, s1 = flicker[index], flicker[index + 1]
    if s1 <= 0:
        return f0
    slope = math.log(s1 / s0) / math.log(f1 / f0)
    return f0 * (thermal / s0) ** (1 / slope)


def flicker_share(frequencies, flicker, thermal, tau, low=FLICKER_LOW):
    """Flicker's variance at the latch's decision against the thermal variance, whose density
    THERMAL the latch integrates to THERMAL / (4 tau)."""
    if thermal <= 0:
        raise ValueError(f"thermal density {thermal} must be positive")
    return 4 * tau * band_integral(frequencies, flicker, tau, low) / thermal


def flicker_share_1f(corner, tau, low=FLICKER_LOW):
    """The same share for a pure 1/f density with the given corner, 4 tau f_c ln(1 / (2 pi tau f_low))."""
    if corner <= 0 or tau <= 0 or low <= 0 or 2 * math.pi * tau * low >= 1:
        raise ValueError(f"corner {corner}, tau {tau} and lowest frequency {low} out of range")
    return 4 * tau * corner * math.log(1 / (2 * math.pi * tau * low))


def gate_offset_sigma(frequencies, drain_flicker, gm, tau, low=FLICKER_LOW):
    """Sigma of a constant gate offset that carries a device's flicker from LOW up to the latch's
    band: the drain current's flicker density through the latch's weight, referred to the gate by gm."""
    if gm <= 0:
        raise ValueError(f"gm {gm} must be positive")
    return math.sqrt(band_integral(frequencies, drain_flicker, tau, low)) / gm
