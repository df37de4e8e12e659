"""Hamming distance and fraction of ones of fingerprint bits."""


def _bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for bit in bits:
        if bit not in (0, 1) or isinstance(bit, float) and bit != int(bit):
            raise ValueError(f"not a bit: {bit!r}")
    return [int(bit) for bit in bits]


def hamming_fraction(reference, response):
    """Fraction of positions at which two equally long bit strings differ."""
    reference, response = _bits(reference), _bits(response)
    if len(reference) != len(response):
        raise ValueError(f"{len(reference)} bits against {len(response)}")
    return sum(a != b for a, b in zip(reference, response)) / len(reference)


def ones_fraction(bits):
    bits = _bits(bits)
    return sum(bits) / len(bits)


def bit_of(q_volts, qb_volts, vdd):
    """The stored bit from the two settled storage nodes; a cell not yet resolved is an error."""
    if min(q_volts, qb_volts) > 0.1 * vdd or max(q_volts, qb_volts) < 0.9 * vdd:
        raise ValueError(f"cell not resolved: Q {q_volts:.3f} V, QB {qb_volts:.3f} V")
    return 1 if q_volts > qb_volts else 0


def bit_or_none(q_volts, qb_volts, vdd):
    """The stored bit, or None for a cell not resolved (which then counts as an error)."""
    try:
        return bit_of(q_volts, qb_volts, vdd)
    except ValueError:
        return None
