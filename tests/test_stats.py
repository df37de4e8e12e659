import pytest

from wadi.stats import bit_of, bit_or_none, hamming_fraction, ones_fraction


def test_hamming_fraction_counts_differences():
    assert hamming_fraction([0, 1, 1, 0], [0, 1, 1, 0]) == 0
    assert hamming_fraction([0, 1, 1, 0], [1, 1, 0, 0]) == 0.5
    assert hamming_fraction([1, 1, 1, 1, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0, 0]) == 0.125


def test_hamming_fraction_refuses_bad_input():
    with pytest.raises(ValueError):
        hamming_fraction([0, 1], [0, 1, 1])
    with pytest.raises(ValueError):
        hamming_fraction([0, 2], [0, 1])
    with pytest.raises(ValueError):
        hamming_fraction([], [])
    with pytest.raises(ValueError):
        hamming_fraction([0, 0.5], [0, 1])


def test_ones_fraction():
    assert ones_fraction([1, 0, 0, 0]) == 0.25
    assert ones_fraction([0, 1, 1, 1]) == 0.75
    with pytest.raises(ValueError):
        ones_fraction([1, -1])


def test_bit_follows_the_higher_node():
    assert bit_of(1.79, 0.01, 1.8) == 1
    assert bit_of(0.01, 1.79, 1.8) == 0
    with pytest.raises(ValueError):
        bit_of(0.9, 0.8, 1.8)


def test_bit_or_none_gives_none_for_an_unresolved_cell():
    assert bit_or_none(1.75, 0.01, 1.8) == 1
    assert bit_or_none(0.01, 1.75, 1.8) == 0
    assert bit_or_none(0.9, 0.9, 1.8) is None
