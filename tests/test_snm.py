import numpy
import pytest

from wadi.snm import butterfly_margins, mean_minus_sigmas, mean_sigma, read_snm

SWEEP = numpy.linspace(0.0, 1.0, 1001)


def inverter(trip, gain=50.0):
    return numpy.clip((trip - SWEEP) * gain + 0.5, 0.0, 1.0)


def test_symmetric_cell_margin_is_half_the_supply():
    first, second = butterfly_margins(SWEEP, inverter(0.5), inverter(0.5))
    assert first == pytest.approx(0.49, abs=0.005)
    assert second == pytest.approx(0.49, abs=0.005)


def test_skewed_half_shrinks_one_lobe_either_way():
    # right half trips at 0.4: one lobe 0.5 wide, the other 0.4
    first, second = butterfly_margins(SWEEP, inverter(0.5), inverter(0.4))
    assert first == pytest.approx(0.49, abs=0.005)
    assert second == pytest.approx(0.39, abs=0.005)
    swapped = butterfly_margins(SWEEP, inverter(0.4), inverter(0.5))
    assert swapped[0] == pytest.approx(0.39, abs=0.005)
    assert swapped[1] == pytest.approx(0.49, abs=0.005)
    assert read_snm(SWEEP, inverter(0.5), inverter(0.4)) == pytest.approx(0.39, abs=0.005)
    assert read_snm(SWEEP, inverter(0.4), inverter(0.5)) == pytest.approx(0.39, abs=0.005)


def test_monostable_cell_has_no_margin():
    # a half whose output never falls below 0.6 leaves one lobe closed
    weak = numpy.clip(inverter(0.5), 0.6, 1.0)
    assert butterfly_margins(SWEEP, weak, inverter(0.5))[0] > 0.3
    assert read_snm(SWEEP, weak, inverter(0.5)) == pytest.approx(0.0, abs=0.002)


def test_bad_curves_fail():
    with pytest.raises(ValueError):
        read_snm(SWEEP, inverter(0.5)[:-1], inverter(0.5))
    with pytest.raises(ValueError):
        read_snm(SWEEP[::-1], inverter(0.5), inverter(0.5))
    with pytest.raises(ValueError):
        read_snm(SWEEP, 1.0 - inverter(0.5), inverter(0.5))


def test_mean_minus_four_sigma():
    values = [10.0, 12.0, 14.0]
    assert mean_sigma(values) == pytest.approx((12.0, 2.0))
    assert mean_minus_sigmas(values, 4) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        mean_minus_sigmas([1.0])
