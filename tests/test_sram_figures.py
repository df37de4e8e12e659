import pytest

from wadi.post import sram_figures
from wadi.waves import WaveError

VDD = 1.8


def table(errors, done_at=8e-9):
    times = [k * 1e-9 for k in range(11)]
    columns = {
        "time": times,
        "v(done)": [VDD if t >= done_at else 0.0 for t in times],
        "i(vdd)": [-1e-3] * len(times),
    }
    for bit in range(9):
        columns[f"v(err{bit})"] = [VDD if errors >> bit & 1 and t >= done_at else 0.0 for t in times]
    return columns


@pytest.mark.parametrize("errors", [0, 1, 2, 5, 256, 257])
def test_error_count_is_read_bit_by_bit(errors):
    figures = sram_figures(table(errors), VDD)
    assert figures["ckb_errors"] == errors


def test_done_time_and_energy():
    figures = sram_figures(table(0), VDD)
    # done crosses half supply halfway between 7 and 8 ns
    assert figures["done_ns"] == pytest.approx(7.5)
    assert figures["ckb_energy_pj"] == pytest.approx(1.8e-3 * 7.5e-9 * 1e12)


def test_no_done_or_missing_bit_fails():
    with pytest.raises(WaveError):
        sram_figures(table(0, done_at=1.0), VDD)
    broken = table(3)
    del broken["v(err8)"]
    with pytest.raises(WaveError):
        sram_figures(broken, VDD)
