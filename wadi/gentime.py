"""Generation time of a row: header turn-on to the last node settling in its rail's band."""

from .waves import WaveError, crossing


def settle_entry(times, volts, vdd, start, band=0.1):
    """Time after `start` at which a node last enters the band of the rail it ends at.

    A node that sits in the band from `start` on counts from `start`; one that leaves and comes back
    counts from its return. A node that ends outside both bands has not settled, which is an error.
    """
    final = volts[-1]
    if final <= band * vdd:
        inside = lambda v: v <= band * vdd
    elif final >= (1 - band) * vdd:
        inside = lambda v: v >= (1 - band) * vdd
    else:
        raise WaveError(f"node ends at {final:.3f} V, in neither band")
    entry = start
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if not inside(volts[index - 1]) and inside(volts[index]):
            edge = (1 - band) * vdd if final > vdd / 2 else band * vdd
            share = (edge - volts[index - 1]) / (volts[index] - volts[index - 1])
            entry = max(start, times[index - 1] + share * (times[index] - times[index - 1]))
    return entry


def generation_time(times, bcsw, nodes, vdd, band=0.1):
    """From BCSW falling through VDD/2 (header on) to the last entry of any node into its band."""
    start = crossing(times, bcsw, vdd / 2, -1)
    if not nodes:
        raise WaveError("no storage nodes")
    return max(settle_entry(times, volts, vdd, start, band) for volts in nodes) - start
