"""Reading the tables that ngspice's wrdata writes."""

import math


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A missing file, a missing header, a short row or a value that is not a finite number is an error.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise WaveError(f"{path}: no header line (set wr_vecnames)")

    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveError(f"{path}: repeated column names")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number: {text}") from None
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {text}")
            columns[name].append(value)
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows")
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise WaveError(f"no column {name}") from None


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside its span."""
    if not times[0] <= when <= times[-1]:
        raise WaveError(f"time {when} outside {times[0]} to {times[-1]}")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(times, values, level, direction, after=None):
    """First time after `after` that the waveform crosses `level`, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * now:
            span = values[index] - values[index - 1]
            share = (level - values[index - 1]) / span
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise WaveError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level}")
