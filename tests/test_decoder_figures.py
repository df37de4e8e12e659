import pytest

from wadi.post import COLUMNS, REGENERATED, ROWS, macro_generation_time, unselected_wordline
from wadi.waves import WaveError

VDD = 1.8
NS = 1e-9


def ramp(times, start, stop, low=0.0, high=VDD):
    """Low until start, high from stop, linear between."""
    return [low + (high - low) * min(max((t - start) / (stop - start), 0.0), 1.0) for t in times]


def pulse(times, rise, fall, high=VDD, edge=0.1 * NS):
    up = ramp(times, rise, rise + edge, 0.0, high)
    down = ramp(times, fall, fall + edge, 0.0, high)
    return [a - b for a, b in zip(up, down)]


# Generation time through the decoder

def regeneration(slow_column=None, read_lift=None):
    """Float at 30 ns, release at 60 ns, read WLEN at 120 ns. BCSW of the row falls through VDD/2
    at 60.05 ns, and each cell's high node rises from 65 to 65.1 ns, entering its band at 65.09 ns.
    A slow column's Q rises from 62 to 72 ns instead and enters its band at 71 ns."""
    times = [k * 0.05 * NS for k in range(3001)]
    table = {
        "time": times,
        "v(hdroff)": pulse(times, 30 * NS, 60 * NS),
        "v(wlen)": [a + b for a, b in zip(pulse(times, 40 * NS, 50 * NS), pulse(times, 120 * NS, 130 * NS))],
        f"v(xmacro.bcsw{REGENERATED})": pulse(times, 30 * NS, 60 * NS),
    }
    for index in range(COLUMNS):
        high = ramp(times, 62 * NS, 72 * NS) if index == slow_column else ramp(times, 65 * NS, 65.1 * NS)
        low = [0.0] * len(times)
        if read_lift is not None:
            # the read lifts the low node well out of its band
            low = pulse(times, 121 * NS, 129 * NS, high=read_lift)
        q, qb = (high, low) if index % 2 else (low, high)
        table[f"v(xmacro.xcore.xr{REGENERATED}c{index}.q)"] = q
        table[f"v(xmacro.xcore.xr{REGENERATED}c{index}.qb)"] = qb
    return table


def test_generation_time_through_the_decoder():
    assert macro_generation_time(regeneration(), VDD) == pytest.approx(5.04 * NS, abs=0.01 * NS)


@pytest.mark.parametrize("column", [0, COLUMNS - 1])
def test_slowest_node_decides_in_either_column(column):
    assert macro_generation_time(regeneration(slow_column=column), VDD) == pytest.approx(10.95 * NS, abs=0.01 * NS)


def test_read_disturbance_is_left_out():
    assert macro_generation_time(regeneration(read_lift=0.5), VDD) == pytest.approx(5.04 * NS, abs=0.01 * NS)


def test_node_unsettled_at_the_read_fails():
    table = regeneration()
    name = f"v(xmacro.xcore.xr{REGENERATED}c3.q)"
    table[name] = ramp(table["time"], 62 * NS, 300 * NS)
    with pytest.raises(WaveError):
        macro_generation_time(table, VDD)


def test_missing_switch_or_node_fails():
    table = regeneration()
    del table[f"v(xmacro.bcsw{REGENERATED})"]
    with pytest.raises(WaveError):
        macro_generation_time(table, VDD)
    table = regeneration()
    del table[f"v(xmacro.xcore.xr{REGENERATED}c9.qb)"]
    with pytest.raises(SystemExit):
        macro_generation_time(table, VDD)


# Unselected wordlines

def checkerboard(glitches=(), decoder_delay=0.5 * NS):
    """Three accesses with WLEN high over 10-20, 40-50 and 70-80 ns to rows 3, 12 and 6. The address
    moves on where WLEN falls (20 and 50 ns), and each selected wordline follows WLEN a decoder delay
    later. A glitch (row, time, volts) adds a 1 ns bump to a wordline."""
    times = [k * 0.1 * NS for k in range(1001)]
    accesses = [(3, 10 * NS, 20 * NS), (12, 40 * NS, 50 * NS), (6, 70 * NS, 80 * NS)]
    wlen = [0.0] * len(times)
    lines = {row: [0.0] * len(times) for row in range(ROWS)}
    for row, rise, fall in accesses:
        wlen = [a + b for a, b in zip(wlen, pulse(times, rise, fall))]
        lines[row] = [a + b for a, b in zip(lines[row], pulse(times, rise + decoder_delay, fall + decoder_delay))]
    for row, when, volts in glitches:
        lines[row] = [a + b for a, b in zip(lines[row], pulse(times, when, when + NS, high=volts))]

    address = [3 if t < 20 * NS else 12 if t < 50 * NS else 6 for t in times]
    table = {"time": times, "v(wlen)": wlen}
    for bit in range(4):
        table[f"v(a{bit})"] = [VDD if row >> bit & 1 else 0.0 for row in address]
    for row in range(ROWS):
        table[f"v(xmacro.wl{row})"] = lines[row]
    return table


def test_selected_wordlines_are_exempt_through_their_fall():
    figures = unselected_wordline(checkerboard(), VDD)
    assert figures["wl_unselected_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_highest_glitch_in_either_order(first, second):
    figures = unselected_wordline(checkerboard(glitches=[(5, 30 * NS, first), (9, 60 * NS, second)]), VDD)
    assert figures["wl_unselected_pct"] == pytest.approx(100 * 0.3 / VDD, rel=1e-3)
    assert figures["wl_unselected_row"] == (5 if first > second else 9)


def test_wrong_row_during_an_access_counts():
    # row 2 rises with row 3, as a stuck address bit would make it
    figures = unselected_wordline(checkerboard(glitches=[(2, 12 * NS, 0.9)]), VDD)
    assert figures["wl_unselected_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["wl_unselected_row"] == 2


def test_next_row_rising_before_its_access_counts():
    # row 12 is addressed from 20 ns, but its access starts only at 40 ns
    figures = unselected_wordline(checkerboard(glitches=[(12, 30 * NS, 0.45)]), VDD)
    assert figures["wl_unselected_pct"] == pytest.approx(25.0, rel=1e-3)


def test_selected_wordline_that_stays_high_counts_at_the_next_access():
    # row 3 is still up when row 12's access starts
    table = checkerboard()
    table["v(xmacro.wl3)"] = [VDD if 10.5 * NS <= t <= 45 * NS else 0.0 for t in table["time"]]
    assert unselected_wordline(table, VDD)["wl_unselected_pct"] == pytest.approx(100.0)


def test_missing_or_silent_input_fails():
    table = checkerboard()
    del table["v(a2)"]
    with pytest.raises(WaveError):
        unselected_wordline(table, VDD)
    table = checkerboard()
    del table["v(xmacro.wl15)"]
    with pytest.raises(WaveError):
        unselected_wordline(table, VDD)
    table = checkerboard()
    table["v(wlen)"] = [0.0] * len(table["time"])
    with pytest.raises(WaveError):
        unselected_wordline(table, VDD)
