#!/usr/bin/env python3
"""Decisions of the sense-amplifier bench, read from the sense.txt that its deck writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.waves import WaveError, column, crossing, read_wrdata, value_at  # noqa: E402

DECISIONS = 4
SETTLE = 5e-9
BAND = 0.1
# A split smaller than this at the enable means the bench did not apply its own 100 mV.
LEAST_SPLIT = 0.05


def settle_time(times, q, start, end, target, band):
    """Time from start until q last enters the band around target, or None if it is outside at end."""
    final = value_at(times, q, end)
    if abs(final - target) > band:
        return None
    points = [(start, value_at(times, q, start))]
    points += [(time, value) for time, value in zip(times, q) if start < time < end]
    points.append((end, final))
    entered = start
    for (before, was), (now, value) in zip(points, points[1:]):
        if abs(was - target) > band >= abs(value - target):
            edge = target - band if was < target else target + band
            entered = before + (edge - was) / (value - was) * (now - before)
    return entered - start


def decisions(table):
    """One (split in volts, settling time or None, right) for each SAEN pulse."""
    times = column(table, "time")
    vdd = column(table, "v(vdd)")[0]
    saen = column(table, "v(saen)")
    q = column(table, "v(q)")
    split = [high - low for high, low in zip(column(table, "v(bl_src)"), column(table, "v(blb_src)"))]
    found = []
    after = None
    while True:
        try:
            rise = crossing(times, saen, vdd / 2, 1, after)
        except WaveError:
            break
        fall = crossing(times, saen, vdd / 2, -1, rise)
        applied = value_at(times, split, rise)
        if abs(applied) < LEAST_SPLIT:
            raise WaveError(f"split of {applied * 1000:.1f} mV at the enable at {rise * 1e9:.2f} ns")
        target = vdd if applied > 0 else 0.0
        settled = settle_time(times, q, rise, fall, target, BAND * vdd)
        found.append((applied, settled, settled is not None and settled <= SETTLE))
        after = fall
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        found = decisions(read_wrdata(os.path.join(folder, "sense.txt")))
    except (OSError, WaveError) as error:
        raise SystemExit(f"sense: {error}")
    if len(found) != DECISIONS:
        raise SystemExit(f"sense: {len(found)} enable pulses, expected {DECISIONS}")
    print(f"errors = {sum(not right for _, _, right in found)}")
    settled = [time for _, time, _ in found if time is not None]
    if len(settled) == len(found):
        print(f"settle_ns = {max(settled) * 1e9:.3f}")
    print(f"split_mv = {min(abs(applied) for applied, _, _ in found) * 1000:.1f}")


if __name__ == "__main__":
    main()
