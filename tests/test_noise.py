import pytest

from wadi.noise import flip_fraction, trip_point
from wadi.waves import WaveError


def test_trip_point_of_a_linear_inverter():
    sweep = [step * 0.01 for step in range(181)]
    assert trip_point(sweep, [1.8 - 2 * v for v in sweep]) == pytest.approx(0.6)
    assert trip_point(sweep, [1.2 - 3 * v for v in sweep]) == pytest.approx(0.3)


def test_trip_point_needs_a_falling_output():
    sweep = [step * 0.01 for step in range(181)]
    with pytest.raises(WaveError):
        trip_point(sweep, [v + 0.1 for v in sweep])
    with pytest.raises(WaveError):
        trip_point(sweep, [1.0])


def test_small_noise_flips_in_proportion():
    # two decisions differ about (2 / pi) sigma_noise / sigma_offset, less the chance both flip
    small = flip_fraction(0.01, 1.0)
    assert 0.004 < small < 2 / 3.14159 * 0.01
    assert flip_fraction(0.02, 1.0) == pytest.approx(2 * small, rel=0.05)
    assert flip_fraction(0.02, 2.0) == pytest.approx(small, rel=1e-6)


def test_large_noise_is_a_coin_toss():
    assert flip_fraction(100.0, 1.0) == pytest.approx(0.5, abs=0.01)
    assert flip_fraction(0.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        flip_fraction(1.0, 0.0)
