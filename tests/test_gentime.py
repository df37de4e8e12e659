import pytest

from wadi.gentime import generation_time, settle_entry
from wadi.waves import WaveError

VDD = 1.8
TIMES = [float(t) for t in range(11)]
# header turns on at t = 1.5 (BCSW falls through 0.9 V between 1 and 2)
BCSW = [1.8, 1.8, 0.0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_rising_node_counts_from_its_entry():
    node = [0, 0, 0, 0.6, 1.2, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    # enters 1.62 V at t = 4.7
    assert settle_entry(TIMES, node, VDD, 1.5) == pytest.approx(4.7)


def test_node_that_rises_and_falls_back_counts_from_its_return():
    node = [0, 0, 0, 0.4, 0.7, 0.4, 0.0, 0, 0, 0, 0]
    # leaves the low band after 2, comes back through 0.18 V between 5 and 6
    assert settle_entry(TIMES, node, VDD, 1.5) == pytest.approx(5.0 + (0.4 - 0.18) / 0.4)


def test_node_that_stays_in_band_counts_zero():
    node = [0.0] * 11
    assert settle_entry(TIMES, node, VDD, 1.5) == 1.5


def test_generation_time_takes_the_slowest_node_in_either_order():
    fast = [0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    slow = [0, 0, 0, 0.3, 0.6, 0.9, 1.2, 1.8, 1.8, 1.8, 1.8]
    expected = 6.7 - 1.5
    assert generation_time(TIMES, BCSW, [fast, slow], VDD) == pytest.approx(expected)
    assert generation_time(TIMES, BCSW, [slow, fast], VDD) == pytest.approx(expected)


def test_unsettled_node_or_no_header_edge_fails():
    halfway = [0, 0, 0, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9]
    with pytest.raises(WaveError):
        generation_time(TIMES, BCSW, [halfway], VDD)
    with pytest.raises(WaveError):
        generation_time(TIMES, [1.8] * 11, [[0.0] * 11], VDD)
    with pytest.raises(WaveError):
        generation_time(TIMES, BCSW, [], VDD)
