"""Static noise margin from the two transfer curves of a cell with its loop broken."""

import numpy


def butterfly_margins(sweep, out_left, out_right, steps=2000):
    """Side of the largest square in each lobe of the butterfly.

    The left half maps the swept input to out_left, and the right half's curve is mirrored, so the
    curves are (sweep, out_left) and (out_right, sweep). Both fall, so along each curve u = x - y runs
    one way only. A square that fits a lobe has its diagonal on a line u = constant, and its side is
    the x distance between the curves on that line (Seevinck's construction). Returns the lobe where
    the left curve lies to the right first, then the other.
    """
    sweep, out_left, out_right = (numpy.asarray(a, dtype=float) for a in (sweep, out_left, out_right))
    if not sweep.shape == out_left.shape == out_right.shape or sweep.ndim != 1 or len(sweep) < 3:
        raise ValueError("curves of unequal or too short length")
    if numpy.any(numpy.diff(sweep) <= 0):
        raise ValueError("the sweep must rise")

    # each curve's x as a function of u, with u made to rise
    u_left, x_left = sweep - out_left, sweep
    u_right, x_right = (out_right - sweep)[::-1], out_right[::-1]
    for u in (u_left, u_right):
        if numpy.any(numpy.diff(u) < 0):
            raise ValueError("a transfer curve rises")

    low = max(u_left[0], u_right[0])
    high = min(u_left[-1], u_right[-1])
    if not low < high:
        raise ValueError("the curves share no diagonal")
    grid = numpy.linspace(low, high, steps)
    distance = numpy.interp(grid, u_left, x_left) - numpy.interp(grid, u_right, x_right)
    return float(distance.max()), float(-distance.min())


def read_snm(sweep, out_left, out_right):
    """Read SNM: the smaller lobe's square, zero when the cell has one stable state."""
    return min(butterfly_margins(sweep, out_left, out_right))


def mean_sigma(values):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("need at least two values")
    return float(values.mean()), float(values.std(ddof=1))


def mean_minus_sigmas(values, sigmas=4):
    mean, sigma = mean_sigma(values)
    return mean - sigmas * sigma
