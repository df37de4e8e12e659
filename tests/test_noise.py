import math

import pytest

from wadi.noise import (FLICKER_LOW, band_integral, flicker_corner, flicker_share, flicker_share_1f, flip_fraction,
                        flip_probability, gate_offset_sigma, latch_noise, tie_admittance,
                        tie_capacitance)

# Four points a decade from 1e-9 to 1e12 Hz, the benches' flicker sweep
SWEEP = [10 ** (-9 + index / 4) for index in range(85)]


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


def test_tie_capacitance_known_answer():
    assert tie_capacitance(-3e-8, 1e6) == pytest.approx(tie_admittance(10e-6, -3e-8, 1e6)[1])
    assert tie_capacitance(-6e-8, 2e6) == pytest.approx(tie_capacitance(-3e-8, 1e6))
    with pytest.raises(ValueError):
        tie_capacitance(3e-8, 1e6)
    with pytest.raises(ValueError):
        tie_capacitance(-3e-8, 0)


def test_ten_years():
    assert 1 / FLICKER_LOW == pytest.approx(3.156e8, rel=1e-3)


def test_band_integral_of_white_noise_is_s_over_4_tau():
    tau = 0.6e-9
    assert band_integral(SWEEP, [2e-25] * len(SWEEP), tau) == pytest.approx(2e-25 / (4 * tau), rel=0.01)
    assert band_integral(SWEEP, [2e-25] * len(SWEEP), 2 * tau) == pytest.approx(2e-25 / (8 * tau), rel=0.01)


def test_band_integral_of_one_over_f_known_answer():
    # the integral of A / f / (1 + (2 pi f tau)^2) from f_low up is A ln(sqrt(1 + x^2) / x), x = 2 pi tau f_low
    tau, scale = 0.6e-9, 3e-19
    x = 2 * math.pi * tau * FLICKER_LOW
    exact = scale * math.log(math.sqrt(1 + x * x) / x)
    assert band_integral(SWEEP, [scale / frequency for frequency in SWEEP], tau) == pytest.approx(exact, rel=0.005)
    # from a higher lowest frequency, 1e-3 Hz, six decades fewer
    assert band_integral(SWEEP, [scale / frequency for frequency in SWEEP], tau, 1e-3) == pytest.approx(
        exact - scale * math.log(1e-3 / FLICKER_LOW), rel=0.005)


def test_band_integral_refuses_a_short_or_garbled_sweep():
    tau = 0.6e-9
    flat = [1e-25] * len(SWEEP)
    with pytest.raises(ValueError):
        band_integral(SWEEP[3:], flat[3:], tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP[:-16], flat[:-16], tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP[::-1], flat, tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP, flat[:-1], tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP, flat[:-1] + [-1e-25], tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP, flat[:-1] + [float("nan")], tau)
    with pytest.raises(ValueError):
        band_integral(SWEEP, flat, 0)


def test_flicker_corner_of_one_over_f():
    thermal = 2e-25
    flicker = [thermal * 1.3e6 / frequency for frequency in SWEEP]
    assert flicker_corner(SWEEP, flicker, thermal) == pytest.approx(1.3e6, rel=1e-9)
    assert flicker_corner(SWEEP, flicker, 2 * thermal) == pytest.approx(0.65e6, rel=1e-9)
    # a density that falls as f^-0.85 crosses where that power law says
    flicker = [thermal * (1.3e6 / frequency) ** 0.85 for frequency in SWEEP]
    assert flicker_corner(SWEEP, flicker, thermal) == pytest.approx(1.3e6, rel=1e-9)
    with pytest.raises(ValueError):
        flicker_corner(SWEEP, flicker, 1.0)
    with pytest.raises(ValueError):
        flicker_corner(SWEEP, flicker, 1e-40)
    with pytest.raises(ValueError):
        flicker_corner(SWEEP, flicker, 0)


def test_flicker_share_of_one_over_f_is_the_estimate():
    # 4 tau f_c ln(1 / (2 pi tau f_low)) at tau 1 ns and f_c 1 MHz is 0.1538
    estimate = flicker_share_1f(1e6, 1e-9)
    assert estimate == pytest.approx(4e-3 * math.log(1 / (2 * math.pi * 1e-9 * FLICKER_LOW)))
    assert estimate == pytest.approx(0.1538, rel=1e-3)
    thermal = 2e-25
    flicker = [thermal * 1e6 / frequency for frequency in SWEEP]
    assert flicker_share(SWEEP, flicker, thermal, 1e-9) == pytest.approx(estimate, rel=0.005)
    assert flicker_share(SWEEP, flicker, 2 * thermal, 1e-9) == pytest.approx(estimate / 2, rel=0.005)
    # a flatter density with the same corner carries less below it
    flatter = [thermal * (1e6 / frequency) ** 0.85 for frequency in SWEEP]
    assert flicker_share(SWEEP, flatter, thermal, 1e-9) < 0.6 * estimate
    with pytest.raises(ValueError):
        flicker_share_1f(1e6, 1e8)
    with pytest.raises(ValueError):
        flicker_share_1f(-1e6, 1e-9)
    with pytest.raises(ValueError):
        flicker_share(SWEEP, flicker, 0, 1e-9)


def test_gate_offset_carries_the_band_integral():
    tau, gm = 0.6e-9, 20e-6
    drain = [4e-19 / frequency for frequency in SWEEP]
    sigma = gate_offset_sigma(SWEEP, drain, gm, tau)
    assert sigma == pytest.approx(math.sqrt(band_integral(SWEEP, drain, tau)) / gm)
    # 4e-19 A^2 x ln(...) of about 40 is 1.6e-17 A^2, or 4 nA, 0.2 mV at 20 uS
    assert sigma == pytest.approx(2.0e-4, rel=0.05)
    assert gate_offset_sigma(SWEEP, drain, 2 * gm, tau) == pytest.approx(sigma / 2)
    with pytest.raises(ValueError):
        gate_offset_sigma(SWEEP, drain, 0, tau)


