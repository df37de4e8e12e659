#!/usr/bin/env python3
"""Write bench: the column's precharge and write driver writing each of 16 cells over its opposite value."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wadi.batch import run_deck  # noqa: E402
from wadi.waves import WaveError, column, read_wrdata, value_at  # noqa: E402

ROWS = 16
CYCLE = 10e-9
EDGE = 0.2e-9
WINDOW = 5e-9

# Every pass writes one value into the rows in turn, each write a precharge cycle and then a
# cycle of WEN and the row's wordline. The cells start at 0, so the first pass writes 1 over 0
# and the second 0 over 1. One more precharge cycle closes the run, so the last write is seen held.
PASSES = (1, 0)

# Bitline load beyond the bench's own cells and grounding pair, on each line. The core's wire is
# the extracted wadi_core's BL7 and BLB7 (signoff extract signoff/wadi_core.toml wadi_core) less the
# 16 extracted cells and the grounding pair on them, 2.08 and 2.57 fF. The sense amplifier's input
# gate adds about 4 fF (its 1.5/0.30 input device in inversion).
WIRE_BL = 2.08e-15
WIRE_BLB = 2.57e-15
SENSE_INPUT = 4.0e-15


def schedule(rows=ROWS, passes=PASSES):
    """The writes in order, as (row, value, start of the write cycle)."""
    writes = []
    for number, value in enumerate(passes):
        for row in range(rows):
            writes.append((row, value, (2 * (number * rows + row) + 1) * CYCLE))
    return writes


def pwl(levels, high):
    """A PWL source text for a level per cycle (0 or 1), with EDGE ramps at the cycle edges."""
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * CYCLE
            points.append((start, levels[index - 1] * high))
            points.append((start + EDGE, levels[index] * high))
    return "PWL(" + " ".join(f"{time * 1e9:.3f}n {volts:.4g}" for time, volts in points) + ")"


def deck(header, netlist, vdd, rows=ROWS, passes=PASSES):
    """The run's deck: one column of cells on the block, driven through 1 kohm with 200 ps edges."""
    writes = schedule(rows, passes)
    cycles = 2 * len(writes) + 1
    # PCHB is high exactly in the write cycles, so it shares WEN's levels
    wen = [int(index % 2 == 1) for index in range(cycles)]
    pchb = wen
    data = [passes[min(index // (2 * rows), len(passes) - 1)] for index in range(cycles)]
    lines = [
        "* wadi-print column write, one seed",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Vpchb pchb_src 0 {pwl(pchb, vdd)}",
        f"Vwen wen_src 0 {pwl(wen, vdd)}",
        f"Vd d_src 0 {pwl(data, vdd)}",
        "Rpchb pchb_src pchb 1k",
        "Rwen wen_src wen 1k",
        "Rd d_src d 1k",
    ]
    for row in range(rows):
        wordline = [0] * cycles
        for written, _, start in writes:
            if written == row:
                wordline[round(start / CYCLE)] = 1
        lines.append(f"Vwl{row} wl{row}_src 0 {pwl(wordline, vdd)}")
        lines.append(f"Rwl{row} wl{row}_src wl{row} 1k")

    # The cells' supply VBC is tied to VDD: the row header's drop would only weaken the load that
    # the write pulls against.
    lines += ["", "XCOLPW bl blb pchb wen d vdd 0 wadi_colpw", "XGND bl blb 0 0 wadi_blgnd"]
    lines += [f"X{row} bl blb wl{row} vdd vdd 0 wadi_cell" for row in range(rows)]
    lines += [f"Cbl bl 0 {(WIRE_BL + SENSE_INPUT) * 1e15:.3f}f", f"Cblb blb 0 {(WIRE_BLB + SENSE_INPUT) * 1e15:.3f}f"]
    lines += ["", ".ic v(bl)={vdd} v(blb)={vdd}"]
    lines += [f".ic v(x{row}.q)=0 v(x{row}.qb)={{vdd}}" for row in range(rows)]

    # A 0.1 ns largest step took half the time of 0.05 ns and moved the slowest write of tt seed 1
    # from 0.71 to 0.68 ns, against a 5 ns window.
    nodes = " ".join(f"v(x{row}.q) v(x{row}.qb)" for row in range(rows))
    lines += [
        "",
        f".save v(wen) {nodes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {cycles * CYCLE * 1e9:.0f}n 0 0.1n",
        f"wrdata write.txt v(wen) {nodes}",
        'echo "write_done"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def holds(q, qb, value, vdd):
    """Whether a cell's two nodes sit on the sides of VDD/2 that store value."""
    high, low = (q, qb) if value else (qb, q)
    return high > vdd / 2 > low


def settled(times, values, level, rising, start, stop):
    """Last time in (start, stop] at which the waveform crosses level towards its new side, and stays
    there until stop; start if it is already there throughout, None if it is not there at stop."""
    sign = 1 if rising else -1
    if sign * (value_at(times, values, stop) - level) <= 0:
        return None
    last = start
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if times[index - 1] >= stop:
            break
        before, now = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before <= 0 < now:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            last = max(start, times[index - 1] + share * (times[index] - times[index - 1]))
    return last


def rising_crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def write_figures(table, vdd, writes, window=WINDOW):
    """Errors and times of the writes, from a wrdata table of v(wen) and every cell's q and qb.

    Each write is timed from WEN rising through VDD/2. It counts as an error unless the cell held
    the opposite value there, both of its nodes were past VDD/2 the new way within the window, and
    they stay there until WEN next rises (or the run ends). A WEN pulse too many or too few fails.
    """
    times = column(table, "time")
    starts = rising_crossings(times, column(table, "v(wen)"), vdd / 2)
    if len(starts) != len(writes):
        raise WaveError(f"{len(starts)} WEN pulses for {len(writes)} writes")
    errors, slowest = 0, None
    for index, ((row, value, _), start) in enumerate(zip(writes, starts)):
        q, qb = column(table, f"v(x{row}.q)"), column(table, f"v(x{row}.qb)")
        stop = starts[index + 1] if index + 1 < len(starts) else times[-1]
        if not holds(value_at(times, q, start), value_at(times, qb, start), 1 - value, vdd):
            errors += 1
            continue
        ends = [settled(times, node, vdd / 2, rising, start, stop) for node, rising in ((q, value), (qb, not value))]
        if None in ends:
            errors += 1
            continue
        took = max(ends) - start
        slowest = took if slowest is None else max(slowest, took)
        if took > window:
            errors += 1
    return {"errors": errors, "writes": len(writes), "slowest": slowest}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    run_deck(folder, "write", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd), "write_done")
    figures = write_figures(read_wrdata(os.path.join(folder, "write.txt")), vdd, schedule())
    print(f"errors = {figures['errors']}")
    print(f"writes = {figures['writes']}")
    if figures["slowest"] is not None:
        print(f"slowest_ns = {figures['slowest'] * 1e9:.3f}")


if __name__ == "__main__":
    main()
