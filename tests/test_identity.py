import os
from dataclasses import replace

import numpy as np
import pytest

from wadi.failure import (Code, SizingError, best_threshold, binomial_stable, binomial_tail,
                          bch_codes, bounded_stable, choose_code, counted_rates, design, design_count,
                          error_bound, fitted_rates, fitted_stable, largest_error, min_entropy,
                          normal_rates, one_die_failure, point_stable, repetition_error, shortfall,
                          size_code)
from wadi.identity import (REFUSED, EnrollmentError, HelperError, IdentityError, _bch, bit_rows, enroll,
                           enroll_votes,
                           helper_text, main, parse_helper, read_helper, read_regenerations,
                           reconstruct, write_helper)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ENROLL = os.path.join(CASES, "identity_enroll.txt")
FIELD = os.path.join(CASES, "identity_field.txt")

# The code that the review's figures size (1.9% bound, 10 of 256 cells masked)
REVIEW_CODE = Code(255, 131, 18, shortened=27)
SMALL_CODE = Code(15, 7, 2)


def steady_die(bits, masked=(), copies=15):
    """Regenerations that agree everywhere except at the MASKED cells, which flip once."""
    rows = np.tile(np.asarray(bits, dtype=np.uint8), (copies, 1))
    for cell in masked:
        rows[0, cell] ^= 1
    return rows


def used_cells(mask, count):
    return [cell for cell in range(256) if not mask[cell]][:count]


@pytest.fixture(scope="module")
def die():
    rows = read_regenerations(ENROLL)
    return rows, enroll(rows, REVIEW_CODE)


# Enrollment and reconstruction

def test_the_committed_die_is_recovered_through_its_errors(die):
    rows, enrolled = die
    field = read_regenerations(FIELD)
    used = used_cells(enrolled.mask, REVIEW_CODE.cells)
    raw = sum(int(field[0, cell]) != bit for cell, bit in zip(used, enrolled.identity))
    assert 3 <= raw <= REVIEW_CODE.correctable
    assert reconstruct(field, enrolled.helper) == enrolled.identity
    assert reconstruct(rows[:3], enrolled.helper) == enrolled.identity


def test_the_sequencers_votes_give_the_same_helper(die):
    rows, enrolled = die
    assert enroll_votes(enrolled.majority, enrolled.mask, REVIEW_CODE) == enrolled
    # rows of 16 words, as the sequencer gives them, read in the same cell order
    words = np.asarray(enrolled.majority).reshape(16, 16)
    assert enroll_votes(words, np.asarray(enrolled.mask).reshape(16, 16), REVIEW_CODE) == enrolled
    with pytest.raises(EnrollmentError):
        enroll_votes(enrolled.majority[:-1], enrolled.mask[:-1], REVIEW_CODE)
    with pytest.raises(EnrollmentError):
        enroll_votes([2] + list(enrolled.majority[1:]), enrolled.mask, REVIEW_CODE)


def test_mask_marks_every_cell_that_disagrees_once():
    bits = [cell % 3 == 0 for cell in range(256)]
    enrolled = enroll(steady_die(bits, masked=(0, 17, 255)), SMALL_CODE)
    assert [cell for cell in range(256) if enrolled.mask[cell]] == [0, 17, 255]
    assert enrolled.majority == tuple(int(bit) for bit in bits)
    assert enrolled.identity == tuple(int(bits[cell]) for cell in used_cells(enrolled.mask, 15))


def test_t_errors_corrected_and_t_plus_one_flagged(die):
    rows, enrolled = die
    used = used_cells(enrolled.mask, REVIEW_CODE.cells)
    wrong = [used[index] for index in range(0, 228, 12)]
    assert len(wrong) == REVIEW_CODE.correctable + 1
    field = rows[0].copy()
    field[wrong[:-1]] ^= 1
    assert reconstruct(field, enrolled.helper) == enrolled.identity
    field[wrong[-1]] ^= 1
    with pytest.raises(IdentityError):
        reconstruct(field, enrolled.helper)


def test_syndrome_of_a_known_codeword():
    # BCH(15, 7) has g(x) = x^8 + x^7 + x^6 + x^4 + 1, so message 0000001 encodes to
    # 0000001 11010001. The helper stores the parity against the parity of the message bits,
    # which is zero for that codeword and g's low terms for its message alone.
    codeword = [0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
    helper = enroll(steady_die(codeword + [0] * 241), SMALL_CODE).helper
    assert helper.parity == (0,) * 8
    message_only = enroll(steady_die(codeword[:7] + [0] * 249), SMALL_CODE).helper
    assert message_only.parity == (1, 1, 0, 1, 0, 0, 0, 1)


def test_a_mis_correction_beyond_t_is_caught_by_the_check():
    # Three errors on the weight-5 codeword's support leave the word 2 away from that codeword, so
    # the decoder lands on it without a flag; only the helper's check refuses the result.
    import galois

    enrolled = enroll(steady_die([0] * 256), SMALL_CODE)
    received = galois.GF2([0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0])
    message, errors = _bch(15, 7, 2).decode(received, errors=True)
    assert errors == 2 and list(message) == [0, 0, 0, 0, 0, 0, 1]
    field = np.zeros(256, dtype=np.uint8)
    field[[6, 7, 8]] = 1
    with pytest.raises(IdentityError, match=REFUSED):
        reconstruct(field, enrolled.helper)


def test_repetition_and_blocks():
    code = Code(255, 239, 2, shortened=255 - 38, blocks=2, repetition=3)
    bits = np.random.default_rng(7).integers(0, 2, 256)
    enrolled = enroll(steady_die(bits), code)
    assert code.cells == 228 and len(enrolled.helper.repetition) == 76 * 2
    field = bits.copy()
    field[[3 * symbol for symbol in range(76)]] ^= 1
    field[[1, 2, 4, 5, 120, 121]] ^= 1
    assert reconstruct(field, enrolled.helper) == enrolled.identity
    field[[7, 8]] ^= 1
    with pytest.raises(IdentityError, match=REFUSED):
        reconstruct(field, enrolled.helper)


@pytest.mark.parametrize("order", ["reversed", "nibbles", "bytes"])
def test_a_misplaced_mask_fails(die, order):
    rows, enrolled = die
    mask = list(enrolled.mask)
    if order == "reversed":
        mask.reverse()
    else:
        width = 4 if order == "nibbles" else 8
        mask = [bit for start in range(0, 256, width) for bit in reversed(mask[start:start + width])]
    assert mask != list(enrolled.mask)
    with pytest.raises(IdentityError):
        reconstruct(rows[0], replace(enrolled.helper, mask=tuple(mask)))


def test_a_mask_off_by_one_cell_is_refused(die):
    # Rotating the mask by one cell moves only the used cells beside masked ones, which the code
    # would correct at the cost of most of its t, so the check over the mask refuses it.
    rows, enrolled = die
    mask = enrolled.mask[1:] + enrolled.mask[:1]
    with pytest.raises(IdentityError, match=REFUSED):
        reconstruct(rows[0], replace(enrolled.helper, mask=mask))
    inverted = tuple(1 - bit for bit in enrolled.mask)
    with pytest.raises(HelperError, match="stable cells"):
        reconstruct(rows[0], replace(enrolled.helper, mask=inverted))


def reseal(text, old, new):
    import zlib

    body = text.split("end ")[0].replace(old, new, 1)
    return body + f"end {len(body.encode())} {zlib.crc32(body.encode()):08x}\n"


def test_a_tampered_and_resealed_helper_is_refused(die):
    # One parity bit flipped is one more error for the decoder, which still finds the enrolled
    # identity; the check over the parity line refuses it all the same.
    rows, enrolled = die
    text = helper_text(enrolled.helper)
    parity = text.split("parity ")[1].split("\n")[0]
    flipped = f"{int(parity[0], 16) ^ 8:x}" + parity[1:]
    tampered = parse_helper(reseal(text, f"parity {parity}", f"parity {flipped}"))
    assert tampered.parity != enrolled.helper.parity
    with pytest.raises(IdentityError, match=REFUSED):
        reconstruct(rows[0], tampered)
    mask = text.split("mask ")[1].split("\n")[0]
    moved = mask[1:] + mask[0]
    with pytest.raises(IdentityError, match=REFUSED):
        reconstruct(rows[0], parse_helper(reseal(text, f"mask {mask}", f"mask {moved}")))
    assert reconstruct(rows[0], parse_helper(reseal(text, "", ""))) == enrolled.identity


def test_decoder_failure_and_failed_check_give_one_refusal(die):
    rows, enrolled = die
    used = used_cells(enrolled.mask, REVIEW_CODE.cells)
    field = rows[0].copy()
    field[used[:40]] ^= 1
    with pytest.raises(IdentityError) as decoder:
        reconstruct(field, enrolled.helper)
    with pytest.raises(IdentityError) as check:
        reconstruct(rows[0], replace(enrolled.helper, check=enrolled.helper.check ^ 1))
    assert str(decoder.value) == str(check.value) == REFUSED


def test_enrollment_refuses_another_count_of_regenerations_or_too_few_stable_cells():
    # the mask rate that sizes the code was taken over 15 regenerations, and more would mask more
    bits = [1, 0] * 128
    with pytest.raises(EnrollmentError):
        enroll(steady_die(bits, copies=14), SMALL_CODE)
    with pytest.raises(EnrollmentError):
        enroll(steady_die(bits, copies=17), SMALL_CODE)
    with pytest.raises(EnrollmentError):
        enroll(steady_die(bits, masked=range(30)), REVIEW_CODE)
    enroll(steady_die(bits, masked=range(28)), REVIEW_CODE)


def test_bad_regenerations_are_refused(tmp_path):
    with pytest.raises(ValueError):
        bit_rows([[0, 1] * 127 + [0, 0.5]])
    with pytest.raises(ValueError):
        bit_rows([[0, 1] * 127])
    with pytest.raises(ValueError):
        reconstruct(steady_die([0] * 256, copies=2), enroll(steady_die([0] * 256), SMALL_CODE).helper)
    for name, text in (("short", "01" * 127 + "\n"), ("letter", "01" * 127 + "0x\n"), ("empty", "# none\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            read_regenerations(tmp_path / name)


# Helper file

def test_helper_file_round_trip_and_mask_order(tmp_path, die):
    _, enrolled = die
    write_helper(tmp_path / "helper.txt", enrolled.helper)
    assert read_helper(tmp_path / "helper.txt") == enrolled.helper
    first = enroll(steady_die([1] * 256, masked=(0,)), SMALL_CODE).helper
    last = enroll(steady_die([1] * 256, masked=(255,)), SMALL_CODE).helper
    assert "\nmask 8" + "0" * 63 + "\n" in helper_text(first)
    assert "\nmask " + "0" * 63 + "1\n" in helper_text(last)


def test_garbled_or_truncated_helper_is_refused(tmp_path, die):
    _, enrolled = die
    text = helper_text(enrolled.helper)
    with pytest.raises(HelperError, match="truncated"):
        parse_helper(text[:-20])
    with pytest.raises(HelperError, match="truncated"):
        parse_helper(text.split("end ")[0])
    parity = text.index("parity ") + 7
    flipped = text[:parity] + ("1" if text[parity] != "1" else "2") + text[parity + 1:]
    with pytest.raises(HelperError, match="CRC"):
        parse_helper(flipped)
    body = text.split("end ")[0]
    with pytest.raises(HelperError, match="bytes"):
        parse_helper(body[1:] + text[len(body):])
    with pytest.raises(FileNotFoundError):
        read_helper(tmp_path / "missing.txt")


def test_a_well_sealed_but_wrong_helper_is_refused():
    import zlib

    def sealed(body):
        return body + f"end {len(body.encode())} {zlib.crc32(body.encode()):08x}\n"

    body = helper_text(enroll(steady_die([0, 1] * 128), SMALL_CODE).helper).split("end ")[0]
    assert parse_helper(sealed(body)).code == SMALL_CODE
    parity = body.split("parity ")[1].split("\n")[0]
    for wrong in (body.replace(f"parity {parity}", f"parity {parity}0"), body.replace("check", "checks"),
                  body.replace("dimension=7", "dimension=16"), body.replace("wadi-helper 1", "wadi-helper 2"),
                  body.replace("mask ", "mask 0")):
        with pytest.raises(HelperError):
            parse_helper(sealed(wrong))


# Failure analysis

def test_binomial_tail_by_hand():
    # 3 bits at 10%: two or three wrong is 3 (0.01)(0.9) + 0.001 = 0.028
    assert binomial_tail(3, 0.1, 1) == pytest.approx(0.028)
    assert repetition_error(0.1, 3) == pytest.approx(0.028)
    assert binomial_tail(3, 0.1, 3) == 0
    # the design review's case: Binomial(246, 1.37%) beyond 10 errors fails 6.8e-4 of dies
    assert binomial_tail(246, 0.0137, 10) == pytest.approx(6.8e-4, rel=0.01)


def test_error_bound():
    # no error in 2,048 trials: 1 - 0.05^(1/2048) = 1.462e-3, near the rule of three (3/2048)
    assert error_bound(0, 2048) == pytest.approx(1.4617e-3, rel=1e-3)
    # 27 errors in 1,966 stable cells (1.37%) bound near 1.9%
    assert error_bound(27, 1966) == pytest.approx(0.0189, abs=2e-4)
    assert error_bound(27, 1966, 0.975) > error_bound(27, 1966)
    with pytest.raises(ValueError):
        error_bound(5, 4)


def test_min_entropy():
    assert min_entropy(0.465) == pytest.approx(0.9024, abs=1e-4)
    assert min_entropy(0.535) == pytest.approx(min_entropy(0.465))
    assert min_entropy(0.5) == 1
    with pytest.raises(ValueError):
        min_entropy(1.2)


def test_bch_dimensions_match_galois():
    assert bch_codes(15) == ((11, 1), (7, 2), (5, 3), (1, 7))
    assert (131, 18) in bch_codes(255) and (123, 19) in bch_codes(255)
    assert not any(dimension == 131 and correctable != 18 for dimension, correctable in bch_codes(255))
    assert _bch(255, 131, 18).t == 18
    with pytest.raises(ValueError):
        bch_codes(100)


def test_the_review_worked_figure():
    # 246 stable cells at a 1.9% bound on BCH(255, 131) t = 18 shortened by 9: 122 message bits,
    # less 246 (1 - 0.9024) = 24.0 bits, leaves 98.0 bits before the check. The failure is
    # P(X > 18) for X ~ Binomial(246, 0.019), mean 4.7; its leading term
    # C(246, 19) 0.019^19 0.981^227 = 2.74e-7 makes up most of the 3.50e-7.
    worked = design(Code(255, 131, 18, shortened=9), 0.019, point_stable(246), 0.465, check_bits=0)
    assert worked.identity_bits == pytest.approx(97.99, abs=0.02)
    assert worked.failure == pytest.approx(3.50e-7, rel=0.01)
    assert worked.shortfall == 0
    doubled = design(Code(255, 131, 18, shortened=9), 0.038, point_stable(246), 0.465, check_bits=0)
    assert doubled.failure > 1e-3


def test_dies_short_of_stable_cells_count_as_failed():
    # half of the dies have 200 stable cells and the code takes 228: half fail at any error
    counts = [0.0] * 257
    counts[200] = counts[250] = 0.5
    assert shortfall(counts, 228) == 0.5
    assert design(REVIEW_CODE, 0.0, counts, 0.5).failure == 0.5
    # 4 cells masked with chance 1/2: P(S < 1) = 1/16, P(S < 2) = 5/16
    small = binomial_stable(0.5, cells=4)
    assert small == pytest.approx([1 / 16, 4 / 16, 6 / 16, 4 / 16, 1 / 16])
    assert design_count(small, 0.1) == 1
    assert design_count(small, 0.0625) == 1
    assert design_count(small, 0.06) == 0


def test_fitted_stable_counts():
    # 2 of 2 x 256 cells masked: the fit takes the upper bound, above 2 / 512
    counts = fitted_stable([0, 2])
    mean = sum(stable * probability for stable, probability in enumerate(counts))
    assert 256 - mean > 1.0
    assert 256 - mean == pytest.approx(256 * error_bound(2, 512), rel=1e-6)
    with pytest.raises(ValueError):
        fitted_stable([])
    with pytest.raises(ValueError):
        fitted_stable([3, 300])


def test_sizing_at_the_review_figures():
    counts = binomial_stable(10 / 256)
    chosen = size_code(0.019, counts, 0.465)
    assert chosen.code == REVIEW_CODE
    assert chosen.failure <= 1e-6 and chosen.identity_bits >= 64
    assert chosen.shortfall < chosen.failure
    with pytest.raises(SizingError):
        size_code(0.038, counts, 0.465)
    with pytest.raises(SizingError):
        size_code(0.019, counts, 0.465, target=1e-9)


def test_choose_code_gives_the_nearest_where_none_meets():
    # At the bounds of 27/1966 and 82/2048 the 64-bit codes fail more than 1e-6 a die
    counts = bounded_stable(82, 2048)
    assert design_count(counts) == 225
    chosen, met = choose_code(error_bound(27, 1966), counts, 0.465)
    assert not met and chosen.identity_bits >= 64 and chosen.failure > 1e-6
    with pytest.raises(SizingError, match="nearest is BCH\\(255, 139\\)"):
        size_code(error_bound(27, 1966), counts, 0.465)
    chosen, met = choose_code(0.012, counts, 0.465)
    assert met and chosen.failure <= 1e-6 and chosen.identity_bits >= 64


def test_bounded_stable_takes_the_upper_bound_of_the_mask_rate():
    # 82 of 2,048 cells is 4.0%, and its upper bound 4.79% gives a mean of 12.3 masked cells a die
    counts = bounded_stable(82, 2048)
    mean = sum(stable * probability for stable, probability in enumerate(counts))
    assert 256 - mean == pytest.approx(256 * 0.04792, rel=1e-3)
    assert counts == fitted_stable([41, 41, 0, 0, 0, 0, 0, 0])
    assert design_count(bounded_stable(41, 2048)) > design_count(counts)


def test_largest_error_by_hand():
    # 15 stable cells and one BCH(15, k) block: five bits come from BCH(15, 5), t = 3, which fails
    # at P(X > 3) ~ C(15, 4) p^4 = 1e-6, p = 5.2e-3; six bits need BCH(15, 7), t = 2, at
    # C(15, 3) p^3 = 1e-6, p = 1.3e-3; and twelve bits no code gives.
    family = dict(check_bits=0, lengths=(15,), repetitions=(1,))
    assert largest_error(point_stable(15), 0.5, least_bits=5, **family) == pytest.approx(5.2e-3, rel=0.02)
    assert largest_error(point_stable(15), 0.5, least_bits=6, **family) == pytest.approx(1.3e-3, rel=0.02)
    assert largest_error(point_stable(15), 0.5, least_bits=12, **family) == 0


def test_one_die_convolution_by_hand():
    # cells at 0.1, 0.2 and 0.5 with t = 1: two or more wrong is
    # 0.1 0.2 0.5 + 0.1 0.5 0.8 + 0.2 0.5 0.9 + 0.1 0.2 0.5 = 0.15
    assert one_die_failure([[0.1, 0.2, 0.5]], 1) == pytest.approx(0.15)
    assert one_die_failure([[0.5, 0.2, 0.1]], 1) == pytest.approx(0.15)
    assert one_die_failure([[0.1, 0.2, 0.5], [0.5, 0.1, 0.2]], 1) == pytest.approx(1 - 0.85 ** 2)
    assert one_die_failure([[0.1] * 3], 1) == pytest.approx(0.028)
    with pytest.raises(ValueError):
        one_die_failure([[0.1, 1.5]], 1)


# Identification

def test_counted_rates():
    assert counted_rates([0, 1, 2, 3], [10, 2, 12, 14], 2) == (0.25, 0.25)
    assert counted_rates([0, 1, 2, 3], [10, 2, 12, 14], 3) == (0.25, 0.0)
    with pytest.raises(ValueError):
        counted_rates([0], [10, 12], 2)
    with pytest.raises(ValueError):
        counted_rates([0, 1.5], [10, 12], 2)


def test_best_threshold_takes_the_worse_rate_in_both_orders():
    # rejection is the worse at the optimum: threshold 2 leaves one within-class pair of four out
    assert best_threshold([0, 1, 2, 6], [5, 8, 9, 10], 16, counted_rates) == (2, 0.0, 0.25)
    # acceptance is the worse: one between-class pair of four sits at 0
    assert best_threshold([0, 1, 1, 1], [0, 8, 9, 10], 16, counted_rates) == (1, 0.25, 0.0)


def test_normal_rates():
    # within-class 0 and 2 fit mean 1, sigma sqrt(2): rejection at 9 is Q(5.657) = 7.7e-9
    # between-class 60 and 70 fit mean 65, sigma sqrt(50): acceptance at 9 is Q(7.92) = 1.2e-15
    acceptance, rejection = normal_rates([0, 2], [60, 70], 9)
    assert rejection == pytest.approx(7.7e-9, rel=0.01)
    assert acceptance == pytest.approx(1.19e-15, rel=0.01)
    threshold, acceptance, rejection = best_threshold([0, 2], [60, 70], 256)
    assert max(acceptance, rejection) < 1e-10
    assert 10 < threshold < 25


def test_the_low_and_low_papers_false_detection():
    # Section IV: between-class mean 64.88 and sigma 5.29 of 128 bits give 2.68e-26 at t = 9.
    # The published mean and sigma are rounded, so the rate agrees to about a fifth.
    acceptance, _ = fitted_rates((1.38, 1.19), (64.88, 5.29), 9)
    assert 2.0e-26 < acceptance < 3.0e-26
    assert fitted_rates((1.0, 0.0), (64.0, 5.0), 0)[1] == 1.0
    assert fitted_rates((1.0, 0.0), (64.0, 5.0), 1)[1] == 0.0


# The CI row's command

FIGURES = ["--errors", "27/1966", "--masked", "82/2048", "--ones", "0.465"]


def test_command_on_the_committed_die(tmp_path, capsys):
    # At the bounds of 27 errors in 1,966 stable bits (1.89%) and 82 masked cells in 2,048 (4.79%),
    # one die in a million has 225 stable cells, and no code gives 64 bits at 1e-6 there: the
    # nearest with 64 bits is BCH(255, 139), which the committed die still decodes.
    main(["identity", ENROLL, FIELD, *FIGURES, "--helper", str(tmp_path / "helper.txt")])
    printed = capsys.readouterr().out
    assert "error_bound = 0.01889\n" in printed and "mask_bound = 0.04792\n" in printed
    assert "design_count = 225\n" in printed and "target_met = 0\n" in printed
    assert "cells_used = 225" in printed
    assert "raw_errors = 6" in printed
    assert "\nerrors = 0\n" in printed
    assert read_helper(tmp_path / "helper.txt").code == Code(255, 139, 15, shortened=30)


def test_command_meets_the_target_where_the_rates_allow(tmp_path, capsys):
    main(["identity", ENROLL, FIELD, "--errors", "10/1966", "--masked", "82/2048", "--ones", "0.465",
          "--helper", str(tmp_path / "helper.txt")])
    printed = capsys.readouterr().out
    assert "target_met = 1\n" in printed and "\nerrors = 0\n" in printed


def test_command_refuses_a_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="give --helper"):
        main(["identity", ENROLL, FIELD, *FIGURES])
    with pytest.raises(FileNotFoundError):
        main(["identity", str(tmp_path / "none.txt"), FIELD, *FIGURES, "--helper", str(tmp_path / "helper.txt")])
    for wrong in ("0.019", "27/0", "30/20", "27/", "a/1966"):
        with pytest.raises(SystemExit) as stopped:
            main(["identity", ENROLL, FIELD, "--errors", wrong, "--masked", "82/2048", "--ones", "0.465",
                  "--helper", str(tmp_path / "helper.txt")])
        assert stopped.value.code == 2


def test_command_counts_a_refused_reconstruction_as_errors(tmp_path, capsys):
    inverted = 1 - read_regenerations(FIELD)
    (tmp_path / "field.txt").write_text("".join(map(str, inverted[0])) + "\n")
    main(["identity", ENROLL, str(tmp_path / "field.txt"), *FIGURES, "--helper", str(tmp_path / "helper.txt")])
    printed = capsys.readouterr().out
    assert REFUSED in printed
    assert "raw_errors = 219\n" in printed and "\nerrors = 219\n" in printed
