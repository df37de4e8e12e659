import math

import pytest

from wadi.ageing import (EXPONENTS, SHIFTS_10Y_MV, YEARS, AgeingError, acceleration_factor, aged_hd,
                         read_runs, shift_mv, sweep, thermal_factor,
                         voltage_factor)

# The 90 nm SRAM PUF evaluation, section III.E: use at 313 K and 1.2 V, stress at 353 K and 1.32 V
USE_K, USE_V, STRESS_K, STRESS_V = 313.0, 1.2, 353.0, 1.32


def test_paper_case():
    assert thermal_factor(USE_K, STRESS_K) == pytest.approx(8.17, abs=0.01)
    assert voltage_factor(USE_V, STRESS_V) == pytest.approx(1.37, abs=0.005)
    assert acceleration_factor(USE_K, USE_V, STRESS_K, STRESS_V) == pytest.approx(11.2, abs=0.05)


def test_both_orders():
    forward = acceleration_factor(USE_K, USE_V, STRESS_K, STRESS_V)
    backward = acceleration_factor(STRESS_K, STRESS_V, USE_K, USE_V)
    assert backward == pytest.approx(1 / forward, rel=1e-12)
    assert backward < 1 < forward
    assert thermal_factor(STRESS_K, USE_K) < 1 < thermal_factor(USE_K, STRESS_K)
    assert voltage_factor(STRESS_V, USE_V) < 1 < voltage_factor(USE_V, STRESS_V)


def test_celsius_refused():
    with pytest.raises(AgeingError):
        thermal_factor(40, 80)
    with pytest.raises(AgeingError):
        acceleration_factor(40, USE_V, STRESS_K, STRESS_V)
    with pytest.raises(AgeingError):
        thermal_factor(USE_K, -40)


def test_shift_law():
    assert shift_mv(10, 20, 0.25) == pytest.approx(20)
    assert shift_mv(1, 20, 0.25) == pytest.approx(20 * 0.1 ** 0.25)
    assert shift_mv(1, 20, 0.16) > shift_mv(1, 20, 0.25)
    # a use twice as harsh ages in five years as far as the reference in ten
    assert shift_mv(5, 10, 0.2, factor=2) == pytest.approx(10)
    assert shift_mv(0, 10, 0.2) == 0
    with pytest.raises(AgeingError):
        shift_mv(1, 10, 1.5)


def test_aged_hd_policies():
    critical = [3.0, 12.0, 30.0, 8.0]
    flipped = [False, False, False, True]
    assert aged_hd(critical, flipped, 0, "own") == 0.25
    assert aged_hd(critical, flipped, 0, "inverse") == 0.25
    assert aged_hd(critical, flipped, 10, "own") == 0.5
    assert aged_hd(critical, flipped, 10, "inverse") == 0.0
    assert aged_hd(critical, flipped, 40, "own") == 1.0


def test_aged_hd_refuses_bad_input():
    with pytest.raises(AgeingError):
        aged_hd([1.0], [False, True], 5, "own")
    with pytest.raises(AgeingError):
        aged_hd([1.0], [False], 5, "inverted")
    with pytest.raises(AgeingError):
        aged_hd([-1.0], [False], 5, "own")
    with pytest.raises(AgeingError):
        aged_hd([], [], 5, "own")
    assert math.isfinite(aged_hd([1.0], [False], 5, "inverse"))


def _run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_read_runs_and_sweep(tmp_path):
    _run(tmp_path, "tt_sample_1", "bit = 1\nflip = 0\ncritical_mv = 3.5\n")
    _run(tmp_path, "tt_sample_2", "bit = 0\nflip = 1\ncritical_mv = 30\n")
    _run(tmp_path, "ss_sample_1", "bit = 0\nflip = 0\ncritical_mv = 60\n")
    critical, flipped = read_runs(str(tmp_path), "tt")
    assert critical == [3.5, 30.0] and flipped == [False, True]
    rows = {(row[0], row[1], row[2]): row for row in sweep(critical, flipped)}
    assert len(rows) == len(EXPONENTS) * len(SHIFTS_10Y_MV) * len(YEARS)
    # 10 years at a 5 mV shift: the first cell has turned over, the second still differs
    assert rows[(0.25, 5, 10)][4:] == (1.0, 0.5)
    # 10 years at 40 mV: both cells differ holding their own bit, none holding the inverse
    assert rows[(0.25, 40, 10)][4:] == (1.0, 0.0)


def test_read_runs_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(AgeingError):
        read_runs(str(tmp_path), "tt")
    _run(tmp_path, "tt_sample_1", "bit = 1\nflip = 2\ncritical_mv = 3.5\n")
    with pytest.raises(AgeingError):
        read_runs(str(tmp_path), "tt")
    _run(tmp_path, "ff_sample_1", "bit = 1\nflip = 0\n")
    with pytest.raises(ValueError):
        read_runs(str(tmp_path), "ff")
