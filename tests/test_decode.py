import os
import sys

import pytest

from wadi.netlist import NetlistError
from wadi.waves import WaveError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decode  # noqa: E402

VDD = 1.8
ROWS = 2
STEP = 0.01


def ramp(times, start, end, low, high):
    """A line from low to high between start and end (ns)."""
    values = []
    for time in times:
        if time <= start:
            values.append(low)
        elif time >= end:
            values.append(high)
        else:
            values.append(low + (high - low) * (time - start) / (end - start))
    return values


def table(wl_rise=1.0, bcsw_rise=1.0, bumps=None, falling=None):
    """Two rows with their cycles as the bench drives them; each enable crosses VDD/2 at its cycle's
    start plus setup plus 0.05 ns, and the selected line passes 90% wl_rise or bcsw_rise later."""
    end = decode.cycle_start(ROWS) + 1.0
    times = [index * STEP for index in range(int(end / STEP) + 1)]
    columns = {"time": [time * 1e-9 for time in times]}
    enable = [0.0] * len(times)
    lines = {(name, row): [0.0] * len(times) for name in ("wl", "bcsw") for row in range(ROWS)}
    for address in range(ROWS):
        rise = decode.cycle_start(address) + decode.SETUP_NS
        fall = decode.cycle_start(address + 1) - decode.HOLD_NS
        up = ramp(times, rise, rise + 0.1, 0, VDD)
        down = ramp(times, fall, fall + 0.1, 0, VDD)
        enable = [max(value, high - low) for value, high, low in zip(enable, up, down)]
        for name, delay in (("wl", wl_rise), ("bcsw", bcsw_rise)):
            # linear from the enable's midpoint, so that 90% falls exactly `delay` later
            start = rise + 0.05
            top = start + delay / decode.SELECTED
            pulse = [min(a, b) for a, b in zip(ramp(times, start, top, 0, VDD), ramp(times, fall, fall + 0.1, VDD, 0))]
            lines[(name, address)] = [max(a, b) for a, b in zip(lines[(name, address)], pulse)]
    for (name, row, when, level) in bumps or []:
        lines[(name, row)] = [max(value, level * VDD if abs(time - when) < 0.2 else 0) for value, time in zip(lines[(name, row)], times)]
    if falling:
        # the line stands high and falls where it should rise
        name, row = falling
        start = decode.cycle_start(row) + decode.SETUP_NS + 0.05
        lines[(name, row)] = ramp(times, start, start + 1.0, VDD, 0)
    columns["v(wlen)"] = enable
    columns["v(hdroff)"] = list(enable)
    for (name, row), values in lines.items():
        columns[f"v({name}{row})"] = values
    return columns


def rising_edges(source):
    """Times (ns) where a PWL source leaves 0 for {vdd}."""
    words = source.split("PWL(")[1].rstrip(")").split()
    points = [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]
    return [when for (when, value), (_, after) in zip(points, points[1:]) if value == "0" and after == "{vdd}"]


def test_known_rise():
    results = decode.address_results(table(wl_rise=1.2, bcsw_rise=0.6), VDD, rows=ROWS)
    for result in results:
        assert result["wl"] == pytest.approx(1.2, abs=0.02)
        assert result["bcsw"] == pytest.approx(0.6, abs=0.02)
        assert result["unselected"] == pytest.approx(0.0, abs=1e-9)
        assert not decode.failed(result)


def test_limit_is_two_and_a_half_nanoseconds():
    assert not any(decode.failed(result) for result in decode.address_results(table(wl_rise=2.4), VDD, rows=ROWS))
    assert all(decode.failed(result) for result in decode.address_results(table(wl_rise=2.6), VDD, rows=ROWS))
    assert all(decode.failed(result) for result in decode.address_results(table(bcsw_rise=2.6), VDD, rows=ROWS))


def test_falling_line_is_no_rise():
    results = decode.address_results(table(falling=("bcsw", 1)), VDD, rows=ROWS)
    assert results[1]["bcsw"] is None
    assert decode.failed(results[1])


def test_unselected_limit_and_worst_in_either_order():
    cycle_1 = decode.cycle_start(1) + 3.0
    cycle_0 = decode.cycle_start(0) + 3.0
    low = decode.address_results(table(bumps=[("wl", 1, cycle_0, 0.09)]), VDD, rows=ROWS)
    assert low[0]["unselected"] == pytest.approx(0.09, abs=1e-6)
    assert not decode.failed(low[0])
    high = decode.address_results(table(bumps=[("bcsw", 0, cycle_1, 0.11)]), VDD, rows=ROWS)
    assert high[1]["unselected"] == pytest.approx(0.11, abs=1e-6)
    assert decode.failed(high[1]) and not decode.failed(high[0])
    first = decode.address_results(table(bumps=[("wl", 1, cycle_0, 0.05), ("bcsw", 1, cycle_0, 0.08)]), VDD, rows=ROWS)
    second = decode.address_results(table(bumps=[("wl", 1, cycle_0, 0.08), ("bcsw", 1, cycle_0, 0.05)]), VDD, rows=ROWS)
    assert first[0]["unselected"] == pytest.approx(0.08, abs=1e-6)
    assert second[0]["unselected"] == pytest.approx(0.08, abs=1e-6)


def test_missing_column_or_enable_fails():
    columns = table()
    del columns["v(bcsw1)"]
    with pytest.raises(WaveError):
        decode.address_results(columns, VDD, rows=ROWS)
    columns = table()
    columns["v(hdroff)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveError):
        decode.address_results(columns, VDD, rows=ROWS)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "decode.txt"
    path.write_text("time v(wlen)\n0 0\n1e-9 abc\n")
    with pytest.raises(WaveError):
        read_wrdata(str(path))


def test_pin_sources_step_through_addresses():
    # a3 rises once, at address 8; a0 rises at every odd address; each enable pulses 16 times
    assert rising_edges(decode.pin_source("a3")) == [decode.cycle_start(8)]
    assert rising_edges(decode.pin_source("a0")) == [decode.cycle_start(address) for address in range(1, 16, 2)]
    assert rising_edges(decode.pin_source("a1"))[0] == decode.cycle_start(2)
    wlen = rising_edges(decode.pin_source("wlen"))
    assert wlen == [decode.cycle_start(address) + decode.SETUP_NS for address in range(16)]


CORE = """* a two-row core
.subckt wadi_core WL0 WL1 BCSW0 BCSW1 BLGND BL0 BLB0 VDD VSS
X1 xr0c0_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X2 BLB0 WL0 xr0c0_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xr1c0_q WL1 BL0 VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X4 BLB0 WL1 xr1c0_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 vbc0 BCSW0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X6 vbc1 BCSW1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X7 xr0c0_q xr0c0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.3
Cw0 WL0 WL1 1.5e-17 1.5e-17
Cw1 BL0 WL0 1.4e-16
Cw2 BCSW1 VDD 4.1e-16
Cw3 xr0c0_q xr0c0_qb 2e-16
.ends
"""


def test_core_loads_known_answer():
    cards = decode.core_loads(CORE, rows=2)
    assert "Xload_wl0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=0.8400 l=0.1500" in cards
    assert "Xload_wl1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=0.8400 l=0.1500" in cards
    assert "Xload_bcsw1 vdd bcsw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0000 l=0.1500" in cards
    capacitors = [card for card in cards if card.startswith("C")]
    # coupling between two lines stays coupling; to anything else it goes to ground; the cells' own are left out
    assert {" ".join(card.split()[1:]) for card in capacitors} == {
        "wl0 wl1 1.50000e-17", "0 wl0 1.40000e-16", "bcsw1 0 4.10000e-16"}


def test_core_loads_refuses_a_bad_core():
    with pytest.raises(NetlistError):
        decode.core_loads(CORE.replace("wadi_core", "wadi_other"), rows=2)
    with pytest.raises(NetlistError):
        decode.core_loads(CORE, rows=3)
    with pytest.raises(NetlistError):
        decode.core_loads(CORE.replace("X2 BLB0 WL0 xr0c0_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                       "X2 BLB0 WL0 xr0c0_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3"), rows=2)
    with pytest.raises(NetlistError):
        decode.core_loads(CORE.replace("X5 vbc0 BCSW0 VDD VDD", "X5 vbc0 vbc0 VDD VDD"), rows=2)
    with pytest.raises(NetlistError):
        decode.core_loads(CORE.replace("w=1.0 l=0.15\nX6", "w=1.0u l=0.15\nX6"), rows=2)
