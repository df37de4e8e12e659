"""Enrollment, helper data and reconstruction of the identity, with the BCH codes of galois.

python3 -m wadi.identity ENROLL FIELD --errors E/N --masked M/N --ones F sizes the code at the upper
95% bounds of E stable bits in error of N and M cells masked of N, and a fraction of ones F, enrolls
the die of ENROLL, writes its helper file, reads it back and reconstructs the identity from FIELD.
Where no code meets the target, the nearest is used and target_met reads 0.
"""

import argparse
import hashlib
import os
import re
import sys
import zlib
from dataclasses import dataclass
from functools import lru_cache

import galois
import numpy as np

from .failure import CELLS, CHECK_BITS, Code, binomial_stable, choose_code, error_bound

# The mask rate that sizes the code was taken over this many regenerations, and more would mask more
REGENERATIONS = 15
FORMAT = "wadi-helper 1"
CODE_FIELDS = ("length", "dimension", "correctable", "shortened", "blocks", "repetition")

# Every refused reconstruction says the same, so that a tampered helper file cannot tell a decoder
# failure from a failed check.
REFUSED = "reconstruction refused"


class EnrollmentError(ValueError):
    pass


class IdentityError(ValueError):
    pass


class HelperError(ValueError):
    pass


@dataclass(frozen=True)
class Helper:
    """Public helper data: the mask (1 = unstable), the code-offset bits and the identity's check."""
    code: Code
    mask: tuple
    repetition: tuple
    parity: tuple
    check: int


@dataclass(frozen=True)
class Enrollment:
    majority: tuple
    mask: tuple
    identity: tuple
    helper: Helper


@lru_cache(maxsize=None)
def _bch(length, dimension, correctable):
    bch = galois.BCH(length, dimension)
    if bch.t != correctable:
        raise HelperError(f"galois gives BCH({length}, {dimension}) t = {bch.t}, not {correctable}")
    return bch


def _parity(code, message):
    bch = _bch(code.length, code.dimension, code.correctable)
    return np.asarray(bch.encode(galois.GF2(message.astype(np.uint8))), dtype=np.uint8)[code.message_bits:]


def bit_rows(rows, cells=CELLS):
    """Regenerations as a 2-D array of 0 and 1, one row of CELLS bits each."""
    array = np.asarray(rows)
    if array.ndim == 1:
        array = array[np.newaxis]
    if array.ndim != 2 or array.shape[1] != cells or array.shape[0] == 0:
        raise ValueError(f"regenerations of {cells} bits expected, got shape {array.shape}")
    if array.dtype.kind not in "biuf" or not np.isin(array, (0, 1)).all():
        raise ValueError("regenerations hold a value that is not a bit")
    return array.astype(np.uint8)


def majority(rows):
    """Bit by bit majority of an odd count of regenerations."""
    rows = bit_rows(rows)
    if rows.shape[0] % 2 == 0:
        raise ValueError(f"the majority of {rows.shape[0]} regenerations can tie")
    return (2 * rows.sum(axis=0) > rows.shape[0]).astype(np.uint8)


def _tuple(bits):
    return tuple(int(bit) for bit in bits)


def _public_lines(code, mask, repetition, parity):
    return ["code " + " ".join(f"{field}={getattr(code, field)}" for field in CODE_FIELDS),
            f"mask {_hex(mask)}", f"repetition {_hex(repetition)}", f"parity {_hex(parity)}"]


def _check(identity, code, mask, repetition, parity):
    """The identity's check, over the identity and every public line of its helper data, so that a
    moved or altered mask, code or offset is refused rather than decoded into a weaker identity."""
    public = "\n".join(_public_lines(code, mask, repetition, parity)).encode()
    digest = hashlib.sha256(b"wadi-print identity " + bytes(identity) + b"\n" + public).digest()
    return int.from_bytes(digest, "big") >> (256 - CHECK_BITS)


def _used_cells(mask, code, error=EnrollmentError):
    stable = np.flatnonzero(np.asarray(mask) == 0)
    if len(stable) < code.cells:
        raise error(f"{len(stable)} stable cells, the code takes {code.cells}: the die fails")
    return stable[:code.cells]


# Enrollment

def enroll(regenerations, code, count=REGENERATIONS):
    """Majority, mask and helper data from exactly COUNT regenerations of the whole array.

    A cell that disagrees in any regeneration is masked. The code takes the first stable cells in
    cell order (16 row + column), and their enrolled bits are the identity. The code-offset is kept
    in its syndrome form, so the helper data needs no random codeword. Each repetition symbol stores
    its other cells against its first, and each BCH block stores its parity bits against the parity
    that its own message bits encode to. The helper data is public and gives away n - k bits of
    each block, as well as the check's bits.
    """
    rows = bit_rows(regenerations)
    if rows.shape[0] != count:
        raise EnrollmentError(f"{rows.shape[0]} regenerations, enrollment takes exactly {count}")
    voted = (2 * rows.sum(axis=0) > rows.shape[0]).astype(np.uint8)
    mask = (rows.min(axis=0) != rows.max(axis=0)).astype(np.uint8)
    return enroll_votes(voted, mask, code)


def enroll_votes(voted, mask, code):
    """Helper data from the sequencer's enrollment of every row: each cell's majority and mask bit
    (rdata and mask of the 16 rows, in cell order 16 row + column)."""
    voted, mask = (np.asarray(bits, dtype=np.uint8).ravel() for bits in (voted, mask))
    if voted.shape != (CELLS,) or mask.shape != (CELLS,) or np.any(voted > 1) or np.any(mask > 1):
        raise EnrollmentError(f"the majority and the mask must each hold {CELLS} bits")
    identity = voted[_used_cells(mask, code)]

    symbols = identity.reshape(-1, code.repetition)
    repetition = (symbols[:, 1:] ^ symbols[:, :1]).ravel()
    parity = []
    for block in symbols[:, 0].reshape(code.blocks, code.block_bits):
        parity.append(block[code.message_bits:] ^ _parity(code, block[:code.message_bits]))
    public = (code, _tuple(mask), _tuple(repetition), _tuple(np.concatenate(parity)))
    helper = Helper(*public, _check(identity, *public))
    return Enrollment(_tuple(voted), helper.mask, _tuple(identity), helper)


# Reconstruction

def reconstruct(regenerations, helper):
    """The enrolled identity from one regeneration, or the majority of an odd count of them.

    A block with more than t errors is mostly flagged by the decoder. When the decoder lands on a
    wrong codeword instead, or the helper data was altered, the 16-bit check refuses the result, and
    only one such case in 65,536 gets through. Both refusals raise the same error.
    """
    response = majority(regenerations)
    code = helper.code
    received = response[_used_cells(helper.mask, code, HelperError)].reshape(-1, code.repetition)
    offsets = np.asarray(helper.repetition, dtype=np.uint8).reshape(len(received), code.repetition - 1)
    copies = np.concatenate([received[:, :1], received[:, 1:] ^ offsets], axis=1)
    symbols = (2 * copies.sum(axis=1) > code.repetition).astype(np.uint8)

    bch = _bch(code.length, code.dimension, code.correctable)
    parity = np.asarray(helper.parity, dtype=np.uint8).reshape(code.blocks, -1)
    decoded = []
    for index, block in enumerate(symbols.reshape(code.blocks, code.block_bits)):
        word = np.concatenate([block[:code.message_bits], block[code.message_bits:] ^ parity[index]])
        message, errors = bch.decode(galois.GF2(word), errors=True)
        if errors < 0:
            raise IdentityError(REFUSED)
        message = np.asarray(message, dtype=np.uint8)
        decoded.append(np.concatenate([message, _parity(code, message) ^ parity[index]]))

    first = np.concatenate(decoded)[:, np.newaxis]
    identity = np.concatenate([first, first ^ offsets], axis=1).ravel()
    if _check(identity, code, helper.mask, helper.repetition, helper.parity) != helper.check:
        raise IdentityError(REFUSED)
    return _tuple(identity)


# Helper file

def _hex(bits):
    if not bits:
        return "-"
    bits = list(bits) + [0] * (-len(bits) % 4)
    return "".join(f"{8 * a + 4 * b + 2 * c + d:x}" for a, b, c, d in zip(*[iter(bits)] * 4))


def _bits(text, count, name):
    if count == 0:
        if text != "-":
            raise HelperError(f"{name}: no bits expected, found {text!r}")
        return ()
    if not re.fullmatch(r"[0-9a-f]+", text) or len(text) != -(-count // 4):
        raise HelperError(f"{name}: {-(-count // 4)} hex digits expected for {count} bits")
    bits = [int(bit) for digit in text for bit in f"{int(digit, 16):04b}"]
    if any(bits[count:]):
        raise HelperError(f"{name}: padding bits are not zero")
    return tuple(bits[:count])


def _number(text, count, name):
    _bits(text, count, name)
    return int(text, 16)


def helper_text(helper):
    lines = _public_lines(helper.code, helper.mask, helper.repetition, helper.parity)
    body = "\n".join([FORMAT] + lines + [f"check {helper.check:0{CHECK_BITS // 4}x}"]) + "\n"
    return body + f"end {len(body.encode())} {zlib.crc32(body.encode()):08x}\n"


def parse_helper(text):
    """Helper data from its text; a truncated, garbled or incomplete file is refused."""
    lines = text.split("\n")
    if len(lines) < 2 or lines[-1] != "" or not lines[-2].startswith("end "):
        raise HelperError("truncated helper file: no end line")
    body = "\n".join(lines[:-2]) + "\n"
    end = re.fullmatch(r"end (\d+) ([0-9a-f]{8})", lines[-2])
    if not end:
        raise HelperError(f"garbled end line {lines[-2]!r}")
    if int(end.group(1)) != len(body.encode()):
        raise HelperError(f"helper file holds {len(body.encode())} bytes before its end line, "
                          f"which says {end.group(1)}")
    if int(end.group(2), 16) != zlib.crc32(body.encode()):
        raise HelperError("helper file fails its CRC-32: garbled")
    if lines[0] != FORMAT:
        raise HelperError(f"not a helper file of format {FORMAT!r}")

    fields = {}
    for line in lines[1:-2]:
        key, _, value = line.partition(" ")
        if key in fields:
            raise HelperError(f"{key} given twice")
        fields[key] = value
    if set(fields) != {"code", "mask", "repetition", "parity", "check"}:
        raise HelperError(f"helper file fields {sorted(fields)} are not the expected ones")

    values = dict(item.partition("=")[::2] for item in fields["code"].split())
    if set(values) != set(CODE_FIELDS) or not all(value.isdigit() for value in values.values()):
        raise HelperError(f"garbled code line {fields['code']!r}")
    try:
        code = Code(**{field: int(values[field]) for field in CODE_FIELDS})
    except ValueError as error:
        raise HelperError(f"impossible code: {error}") from None
    symbols = code.blocks * code.block_bits
    return Helper(code, _bits(fields["mask"], CELLS, "mask"),
                  _bits(fields["repetition"], symbols * (code.repetition - 1), "repetition"),
                  _bits(fields["parity"], code.blocks * (code.length - code.dimension), "parity"),
                  _number(fields["check"], CHECK_BITS, "check"))


def write_helper(path, helper):
    with open(path, "w") as handle:
        handle.write(helper_text(helper))


def read_helper(path):
    with open(path) as handle:
        return parse_helper(handle.read())


def read_regenerations(path):
    """Regenerations of a file, one line of 256 zeros and ones each; # starts a comment line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if len(line) != CELLS or set(line) - {"0", "1"}:
                raise ValueError(f"{path}:{number}: not a line of {CELLS} bits")
            rows.append([int(bit) for bit in line])
    if not rows:
        raise ValueError(f"{path}: no regenerations")
    return np.array(rows, dtype=np.uint8)


def fraction(text):
    """A measured count as COUNT/TRIALS, such as 82/2048."""
    count, slash, trials = text.partition("/")
    if not slash or not count.isdigit() or not trials.isdigit() or not 0 <= int(count) <= int(trials) > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not COUNT/TRIALS")
    return int(count), int(trials)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wadi.identity")
    parser.add_argument("enroll")
    parser.add_argument("field")
    parser.add_argument("--errors", type=fraction, required=True, help="stable bits in error, as COUNT/TRIALS")
    parser.add_argument("--masked", type=fraction, required=True, help="cells masked, as COUNT/TRIALS")
    parser.add_argument("--ones", type=float, required=True, help="fraction of ones")
    parser.add_argument("--target", type=float, default=1e-6)
    parser.add_argument("--helper", default=None, help="helper file; $SIGNOFF_DIR/helper.txt by default")
    options = parser.parse_args(argv[1:])
    helper_path = options.helper
    if helper_path is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise SystemExit("give --helper, or run under signoff")
        helper_path = os.path.join(os.environ["SIGNOFF_DIR"], "helper.txt")

    # Both rates at their upper 95% bounds
    error = error_bound(*options.errors)
    mask_bound = error_bound(*options.masked)
    chosen, met = choose_code(error, binomial_stable(mask_bound), options.ones, options.target)
    enrolled = enroll(read_regenerations(options.enroll), chosen.code)
    write_helper(helper_path, enrolled.helper)
    field = read_regenerations(options.field)
    raw = majority(field)[_used_cells(enrolled.mask, chosen.code)]
    raw_errors = int(np.sum(raw != np.asarray(enrolled.identity)))

    print(f"error_bound = {error:.4g}")
    print(f"mask_bound = {mask_bound:.4g}")
    print(f"design_count = {chosen.design_count}")
    print(f"code {chosen.code}")
    print(f"failure_rate = {chosen.failure:.3g}")
    print(f"identity_bits = {chosen.identity_bits:.1f}")
    print(f"target_met = {int(met)}")
    print(f"stable_cells = {CELLS - sum(enrolled.mask)}")
    print(f"cells_used = {chosen.code.cells}")
    print(f"raw_errors = {raw_errors}")
    try:
        identity = reconstruct(field, read_helper(helper_path))
    except IdentityError as refusal:
        # A refused reconstruction gives no identity, so it never counts as zero errors.
        print(refusal)
        print(f"errors = {max(raw_errors, 1)}")
        return
    print(f"errors = {sum(a != b for a, b in zip(identity, enrolled.identity))}")


if __name__ == "__main__":
    main(sys.argv)
