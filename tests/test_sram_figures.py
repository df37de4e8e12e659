import pytest

from wadi.post import sram_figures
from wadi.waves import WaveError

VDD = 1.8


def table(errors, done_at=80e-9, current=lambda t: 1e-3):
    times = [k * 1e-9 for k in range(91)]
    columns = {
        "time": times,
        "v(done)": [VDD if t >= done_at else 0.0 for t in times],
        "i(vdd)": [-current(t) for t in times],
        # two write cycles, WEN high from 12 to 18 ns and from 32 to 38 ns
        "v(wen)": [VDD if 12e-9 <= t < 18e-9 or 32e-9 <= t < 38e-9 else 0.0 for t in times],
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
    # done crosses half supply halfway between 79 and 80 ns
    assert figures["done_ns"] == pytest.approx(79.5)
    assert figures["ckb_energy_pj"] == pytest.approx(1.8e-3 * 79.5e-9 * 1e12)


def test_write_and_read_energy_split_at_the_last_write():
    # 1 mA until the last WEN falls at 37.5 ns, 2 mA after; writes from 1.5 ns, reads to 69.5 ns
    figures = sram_figures(table(0, current=lambda t: 1e-3 if t < 37.5e-9 else 2e-3), VDD)
    assert figures["write_energy_pj"] == pytest.approx(1.8e-3 * 36e-9 * 1e12 / 16, rel=0.02)
    assert figures["read_energy_pj"] == pytest.approx(1.8 * 2e-3 * 32e-9 * 1e12 / 16, rel=0.02)


def test_no_done_or_missing_bit_fails():
    with pytest.raises(WaveError):
        sram_figures(table(0, done_at=1.0), VDD)
    silent = table(0)
    silent["v(wen)"] = [0.0] * len(silent["time"])
    with pytest.raises(WaveError):
        sram_figures(silent, VDD)
    broken = table(3)
    del broken["v(err8)"]
    with pytest.raises(WaveError):
        sram_figures(broken, VDD)
