"""Supply energy from a simulated current."""

from .waves import WaveError, value_at


def supply_energy(times, volts, amps, start, stop):
    """Energy delivered by a supply between two times (trapezoidal), amps positive out of the supply."""
    if not times[0] <= start < stop <= times[-1]:
        raise WaveError(f"window {start} to {stop} outside {times[0]} to {times[-1]}")
    points = [start] + [t for t in times if start < t < stop] + [stop]
    power = [value_at(times, volts, t) * value_at(times, amps, t) for t in points]
    return sum((points[k] - points[k - 1]) * (power[k] + power[k - 1]) / 2 for k in range(1, len(points)))
