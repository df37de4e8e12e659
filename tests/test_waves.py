import os

import pytest

from wadi.waves import WaveError, crossing, read_wrdata, value_at

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_columns_by_name():
    table = read_wrdata(case("wrdata_good.txt"))
    assert table["time"] == [0.0, 1e-9, 2e-9]
    assert table["v(a)"] == [0.0, 0.9, 1.8]
    assert table["v(b)"] == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("name", ["wrdata_no_header.txt", "wrdata_short_row.txt",
                                  "wrdata_garbled.txt", "wrdata_nan.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises((WaveError, OSError)):
        read_wrdata(case(name))


def test_interpolation_and_crossings():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 2.0, 2.0, 0.0]
    assert value_at(times, volts, 0.25) == pytest.approx(0.5)
    assert crossing(times, volts, 1.0, 1) == pytest.approx(0.5)
    assert crossing(times, volts, 1.0, -1) == pytest.approx(2.5)
    with pytest.raises(WaveError):
        crossing(times, volts, 3.0, 1)
    with pytest.raises(WaveError):
        value_at(times, volts, 4.0)
