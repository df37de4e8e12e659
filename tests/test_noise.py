import math

import pytest

from wadi.noise import flip_fraction, flip_probability, latch_noise, tie_admittance


def test_tie_admittance_known_answer():
    conductance, capacitance = tie_admittance(10e-6, -3e-8, 1e6)
    assert conductance == pytest.approx(20e-6)
    assert capacitance == pytest.approx(2 * 3e-8 / (2 * math.pi * 1e6))
    assert tie_admittance(10e-6, -6e-8, 2e6)[1] == pytest.approx(capacitance)


def test_tie_admittance_refuses_a_cell_that_does_not_regenerate():
    with pytest.raises(ValueError):
        tie_admittance(-1e-6, -3e-8, 1e6)
    with pytest.raises(ValueError):
        tie_admittance(1e-6, 3e-8, 1e6)
    with pytest.raises(ValueError):
        tie_admittance(1e-6, -3e-8, 0)


def test_latch_noise_known_answer():
    # S tau / C^2 with S = 2e-25 A^2/Hz, tau = 480 ps, C = 9.6 fF
    sigma = latch_noise(2e-25, 20e-6, 9.6e-15)
    assert sigma == pytest.approx(math.sqrt(2e-25 * 480e-12) / 9.6e-15, rel=1e-9)
    assert sigma == pytest.approx(1.0206e-3, rel=1e-3)
    assert latch_noise(4e-25, 20e-6, 9.6e-15) == pytest.approx(math.sqrt(2) * sigma)
    assert latch_noise(2e-25, 40e-6, 9.6e-15) == pytest.approx(sigma / math.sqrt(2))
    with pytest.raises(ValueError):
        latch_noise(-1e-25, 20e-6, 9.6e-15)
    with pytest.raises(ValueError):
        latch_noise(2e-25, 0, 9.6e-15)


def test_flip_probability_is_the_wedge_angle():
    assert flip_probability(1.0, 1.0) == pytest.approx(0.25)
    assert flip_probability(0.01, 1.0) == pytest.approx(0.01 / math.pi, rel=1e-4)
    assert flip_probability(1.0, 0.01) == pytest.approx(0.5, abs=0.01)
    assert flip_probability(0.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        flip_probability(1.0, 0.0)
    with pytest.raises(ValueError):
        flip_probability(-1.0, 1.0)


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
