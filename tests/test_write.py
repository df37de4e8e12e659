import os
import re
import sys

import pytest

from wadi.waves import WaveError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import write as bench  # noqa: E402

VDD = 1.8
STEP = 0.1e-9
RAMP = 1e-9


def ramp(times, old, new, crossing):
    """A node moving linearly from old to new over RAMP, through the middle at crossing."""
    values = []
    for time in times:
        share = min(max((time - crossing) / RAMP + 0.5, 0.0), 1.0)
        values.append(old + share * (new - old))
    return values


def table(delays, qb_lead=0.5e-9, bounce=None):
    """A wrdata table of the bench's 32 writes; write k's q crosses VDD/2 delays[k] after WEN does.

    qb crosses qb_lead earlier. With bounce = k, write k's cell falls back to its old value 2 ns
    after it was written.
    """
    writes = bench.schedule()
    stop = (2 * len(writes) + 1) * bench.CYCLE
    times = [index * STEP for index in range(round(stop / STEP) + 1)]
    wen = []
    for time in times:
        level = 0.0
        for _, _, start in writes:
            if start <= time < start + bench.CYCLE:
                level = min((time - start) / bench.EDGE, 1.0)
            elif start + bench.CYCLE <= time < start + bench.CYCLE + bench.EDGE:
                level = 1.0 - (time - start - bench.CYCLE) / bench.EDGE
        wen.append(level * VDD)
    columns = {"time": times, "v(wen)": wen}
    state = {row: 0 for row in range(bench.ROWS)}
    events = {row: [] for row in range(bench.ROWS)}
    for index, (row, value, start) in enumerate(writes):
        crossing = start + bench.EDGE / 2 + delays[index]
        events[row].append((crossing, state[row], value))
        if bounce == index:
            events[row].append((crossing + 2e-9, value, state[row]))
        else:
            state[row] = value
    for row in range(bench.ROWS):
        q = [0.0] * len(times)
        qb = [VDD] * len(times)
        for crossing, old, new in events[row]:
            moved_q = ramp(times, old * VDD, new * VDD, crossing)
            moved_qb = ramp(times, (1 - old) * VDD, (1 - new) * VDD, crossing - qb_lead)
            q = [moved if time >= crossing - RAMP else before for time, moved, before in zip(times, moved_q, q)]
            qb = [moved if time >= crossing - qb_lead - RAMP else before
                  for time, moved, before in zip(times, moved_qb, qb)]
        columns[f"v(x{row}.q)"] = q
        columns[f"v(x{row}.qb)"] = qb
    return columns


def test_schedule_writes_ones_then_zeros_in_row_order():
    writes = bench.schedule()
    assert len(writes) == 32
    assert writes[0] == (0, 1, pytest.approx(10e-9))
    assert writes[15] == (15, 1, pytest.approx(310e-9))
    assert writes[16] == (0, 0, pytest.approx(330e-9))


def test_every_write_in_time_gives_no_error_and_the_later_node():
    figures = bench.write_figures(table([3e-9] * 32), VDD, bench.schedule())
    assert figures["errors"] == 0
    assert figures["writes"] == 32
    assert figures["slowest"] == pytest.approx(3e-9, abs=0.02e-9)


def test_slow_write_counts_and_sets_the_slowest():
    delays = [2e-9] * 32
    delays[7] = 6e-9
    figures = bench.write_figures(table(delays), VDD, bench.schedule())
    assert figures["errors"] == 1
    assert figures["slowest"] == pytest.approx(6e-9, abs=0.02e-9)


@pytest.mark.parametrize("first, second", [(4e-9, 2e-9), (2e-9, 4e-9)])
def test_slowest_is_the_worst_in_either_order(first, second):
    delays = [1e-9] * 32
    delays[3], delays[20] = first, second
    figures = bench.write_figures(table(delays), VDD, bench.schedule())
    assert figures["errors"] == 0
    assert figures["slowest"] == pytest.approx(4e-9, abs=0.02e-9)


def test_write_just_outside_the_window_fails():
    delays = [1e-9] * 32
    delays[30] = 5.2e-9
    assert bench.write_figures(table(delays), VDD, bench.schedule())["errors"] == 1


def test_swapped_storage_nodes_fail_every_write():
    columns = table([2e-9] * 32)
    for row in range(bench.ROWS):
        columns[f"v(x{row}.q)"], columns[f"v(x{row}.qb)"] = columns[f"v(x{row}.qb)"], columns[f"v(x{row}.q)"]
    assert bench.write_figures(columns, VDD, bench.schedule())["errors"] == 32


def test_cell_that_falls_back_is_not_written():
    figures = bench.write_figures(table([2e-9] * 32, bounce=5), VDD, bench.schedule())
    # the write that fell back, and the next write of its row, which then is not over its opposite
    assert figures["errors"] == 2


def test_missing_node_or_wrong_pulse_count_fails():
    columns = table([2e-9] * 32)
    del columns["v(x9.qb)"]
    with pytest.raises(WaveError):
        bench.write_figures(columns, VDD, bench.schedule())
    with pytest.raises(WaveError):
        bench.write_figures(table([2e-9] * 32), VDD, bench.schedule()[:-1])


def test_garbled_table_fails():
    with pytest.raises(WaveError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"))


def test_deck_drives_one_wordline_a_write_and_sixteen_cells():
    text = bench.deck("header.spice", "cells.spice", VDD)
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert len(re.findall(r"^X\d+ bl blb wl\d+ vdd vdd 0 wadi_cell$", text, re.MULTILINE)) == 16
    assert "XCOLPW bl blb pchb wen d vdd 0 wadi_colpw" in text
    wen = re.search(r"^Vwen wen_src 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    rises = [float(wen[index].rstrip("n")) for index in range(2, len(wen), 2)
             if float(wen[index + 1]) == VDD and float(wen[index - 1]) == 0]
    assert len(rises) == 32
    assert rises[0] == pytest.approx(10.2)
    wordline = re.search(r"^Vwl3 wl3_src 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert [float(word.rstrip("n")) for word in wordline[2::2]] == pytest.approx([70, 70.2, 80, 80.2, 390, 390.2, 400, 400.2])
