"""Failure rate of the identity over dies, the code that meets it, and identification by HD threshold."""

import math
from dataclasses import dataclass
from functools import lru_cache

CELLS = 256
CHECK_BITS = 16
BCH_LENGTHS = (31, 63, 127, 255, 511)
REPETITIONS = (1, 3, 5)


class SizingError(ValueError):
    pass


def _log_term(trials, hits, probability):
    return (math.lgamma(trials + 1) - math.lgamma(hits + 1) - math.lgamma(trials - hits + 1)
            + hits * math.log(probability) + (trials - hits) * math.log1p(-probability))


def _check_probability(probability, name="probability"):
    if not 0 <= probability <= 1:
        raise ValueError(f"{name} {probability} is not in 0 to 1")


def binomial_tail(trials, probability, allowed):
    """P(X > ALLOWED) for X ~ Binomial(TRIALS, PROBABILITY), summed from the upper terms."""
    _check_probability(probability)
    if trials < 0 or allowed < -1:
        raise ValueError(f"{trials} trials with {allowed} allowed")
    if allowed >= trials or probability == 0:
        return 0.0
    if probability == 1:
        return 1.0
    return min(1.0, sum(math.exp(_log_term(trials, hits, probability))
                        for hits in range(allowed + 1, trials + 1)))


def binomial_cdf(trials, probability, hits):
    """P(X <= HITS), summed from the lower terms."""
    _check_probability(probability)
    if hits >= trials or probability == 0:
        return 1.0
    if probability == 1:
        return 0.0
    return min(1.0, sum(math.exp(_log_term(trials, count, probability)) for count in range(hits + 1)))


def error_bound(errors, trials, confidence=0.95):
    """One-sided upper Clopper-Pearson bound of an error rate seen ERRORS times in TRIALS."""
    if trials <= 0 or not 0 <= errors <= trials or errors != int(errors):
        raise ValueError(f"{errors} errors in {trials} trials")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} is not in 0 to 1")
    if errors == trials:
        return 1.0
    low, high = errors / trials, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_cdf(trials, middle, errors) > 1 - confidence:
            low = middle
        else:
            high = middle
    return high


def min_entropy(ones):
    """Min-entropy per enrolled bit, in bits, from the fraction of ones."""
    _check_probability(ones, "fraction of ones")
    return -math.log2(max(ones, 1 - ones))


def repetition_error(probability, repeats):
    """Chance that the majority of REPEATS copies is wrong; REPEATS is odd."""
    if repeats < 1 or repeats % 2 == 0:
        raise ValueError(f"a repetition of {repeats} has no majority")
    return binomial_tail(repeats, probability, repeats // 2)


# Stable-cell count over dies

def binomial_stable(unstable, cells=CELLS):
    """Probabilities of 0 to CELLS stable cells a die when each cell is masked with chance UNSTABLE."""
    _check_probability(unstable, "unstable fraction")
    if unstable == 0:
        return [0.0] * cells + [1.0]
    if unstable == 1:
        return [1.0] + [0.0] * cells
    return [math.exp(_log_term(cells, cells - stable, unstable)) for stable in range(cells + 1)]


def bounded_stable(masked, trials, cells=CELLS, confidence=0.95):
    """Binomial stable-cell count a die at the upper Clopper-Pearson bound of MASKED cells in TRIALS."""
    return binomial_stable(error_bound(masked, trials, confidence), cells)


def fitted_stable(mask_counts, cells=CELLS, confidence=0.95):
    """Binomial stable-cell count fitted to the mask counts of simulated dies.

    The masked fraction is taken at its upper Clopper-Pearson bound over all cells of all dies, so a
    small set of dies errs on the side of fewer stable cells.
    """
    mask_counts = list(mask_counts)
    if not mask_counts:
        raise ValueError("no mask counts")
    for count in mask_counts:
        if count != int(count) or not 0 <= count <= cells:
            raise ValueError(f"mask count {count} is not in 0 to {cells}")
    return bounded_stable(int(sum(mask_counts)), len(mask_counts) * cells, cells, confidence)


def point_stable(stable, cells=CELLS):
    """Every die with exactly STABLE stable cells."""
    if stable != int(stable) or not 0 <= stable <= cells:
        raise ValueError(f"{stable} stable cells of {cells}")
    return [1.0 if count == stable else 0.0 for count in range(cells + 1)]


def _check_counts(counts):
    counts = list(counts)
    if not counts or any(not probability >= 0 for probability in counts):
        raise ValueError("stable-cell probabilities must be a list of non-negative numbers")
    if abs(sum(counts) - 1) > 1e-9:
        raise ValueError(f"stable-cell probabilities add up to {sum(counts)}, not 1")
    return counts


def shortfall(counts, needed):
    """Fraction of dies with fewer than NEEDED stable cells."""
    counts = _check_counts(counts)
    return min(1.0, sum(counts[:max(needed, 0)]))


def design_count(counts, fraction=1e-6):
    """The stable-cell count that FRACTION of dies fall below: the largest N with P(S < N) <= FRACTION."""
    counts = _check_counts(counts)
    below = 0.0
    for stable, probability in enumerate(counts):
        if below + probability > fraction:
            return stable
        below += probability
    return len(counts) - 1


# BCH codes

@lru_cache(maxsize=None)
def bch_codes(length):
    """(dimension, correctable) of the narrow-sense primitive binary BCH codes of LENGTH.

    The dimension comes from the cyclotomic cosets of the generator's roots. For each dimension the
    largest designed distance is kept, which is the t that galois reports for BCH(length, dimension).
    """
    order = int(math.log2(length + 1))
    if length < 7 or 2 ** order - 1 != length:
        raise ValueError(f"{length} is not a primitive BCH length 2^m - 1 of 7 or more")
    roots, codes = set(), {}
    for distance in range(2, length + 1):
        power = distance - 1
        while power not in roots:
            roots.add(power)
            power = 2 * power % length
        dimension = length - len(roots)
        if dimension < 1:
            break
        codes[dimension] = (distance - 1) // 2
    return tuple(sorted(((dimension, correctable) for dimension, correctable in codes.items()
                         if correctable >= 1), reverse=True))


@dataclass(frozen=True)
class Code:
    """BCH(length, dimension) shortened by SHORTENED, in BLOCKS blocks, each bit sent REPETITION times."""
    length: int
    dimension: int
    correctable: int
    shortened: int = 0
    blocks: int = 1
    repetition: int = 1

    def __post_init__(self):
        if not 0 <= self.shortened < self.dimension <= self.length:
            raise ValueError(f"BCH({self.length}, {self.dimension}) cannot be shortened by {self.shortened}")
        if self.blocks < 1 or self.repetition < 1 or self.repetition % 2 == 0 or self.correctable < 1:
            raise ValueError(f"{self.blocks} blocks, repetition {self.repetition}, t = {self.correctable}")

    @property
    def block_bits(self):
        return self.length - self.shortened

    @property
    def message_bits(self):
        return self.dimension - self.shortened

    @property
    def cells(self):
        return self.blocks * self.block_bits * self.repetition

    @property
    def secret(self):
        return self.blocks * self.message_bits

    @property
    def leak(self):
        """Bits of the enrolled cells that the public helper data gives away."""
        return self.cells - self.secret

    def __str__(self):
        text = f"BCH({self.length}, {self.dimension}) correcting {self.correctable}"
        if self.shortened:
            text += f", shortened by {self.shortened}"
        if self.blocks > 1:
            text += f", {self.blocks} blocks"
        if self.repetition > 1:
            text += f", over repetition {self.repetition}"
        return text


@lru_cache(maxsize=4096)
def _block_tails(trials, probability):
    return tuple(binomial_tail(trials, probability, allowed) for allowed in range(trials + 1))


def code_failure(code, error):
    """Chance that at least one block of one die sees more than t symbol errors, at bit error ERROR."""
    if code.correctable >= code.block_bits:
        return 0.0
    block = _block_tails(code.block_bits, repetition_error(error, code.repetition))[code.correctable]
    return -math.expm1(code.blocks * math.log1p(-block)) if block < 1 else 1.0


@dataclass(frozen=True)
class Design:
    code: Code
    failure: float
    shortfall: float
    design_count: int
    identity_bits: float


def design(code, error, counts, ones, check_bits=CHECK_BITS, fraction=1e-6):
    """Failure rate per die and identity length of CODE over dies.

    A die with fewer stable cells than the code takes fails outright. Otherwise it fails when a block
    sees more than t errors at the pooled bit error ERROR (its upper bound). The identity is the
    min-entropy of the cells taken, less the code-offset's leak and the helper data's check bits.
    """
    _check_probability(error, "error")
    missing = shortfall(counts, code.cells)
    failure = missing + (1 - missing) * code_failure(code, error)
    bits = code.secret - code.cells * (1 - min_entropy(ones)) - check_bits
    return Design(code, failure, missing, design_count(counts, fraction), bits)


def candidates(error, counts, ones, lengths=BCH_LENGTHS, repetitions=REPETITIONS,
               check_bits=CHECK_BITS, fraction=1e-6):
    """Every code of the family in blocks of equal length, on at most the design count of stable cells."""
    available = design_count(counts, fraction)
    found = []
    for length in lengths:
        for repetition in repetitions:
            for blocks in range(1, available // (repetition * 7) + 1):
                block_bits = min(length, available // (repetition * blocks))
                for dimension, correctable in bch_codes(length):
                    if length - block_bits < dimension:
                        code = Code(length, dimension, correctable, length - block_bits, blocks, repetition)
                        found.append(design(code, error, counts, ones, check_bits, fraction))
    return found


def choose_code(error, counts, ones, target=1e-6, least_bits=64, check_bits=CHECK_BITS, fraction=None,
                lengths=BCH_LENGTHS, repetitions=REPETITIONS):
    """(design, met): the code that meets TARGET per die and leaves the longest identity of at least
    LEAST_BITS, or where none does, the nearest: of those with LEAST_BITS the one that fails least.

    ERROR is the upper bound of the pooled error of the stable bits, COUNTS the probabilities of each
    stable-cell count over dies, ONES the measured fraction of ones. The code takes no more cells than
    the count that FRACTION of dies fall below, which is TARGET unless given.
    """
    fraction = target if fraction is None else fraction
    found = candidates(error, counts, ones, lengths, repetitions, check_bits, fraction)
    if not found:
        raise SizingError(f"no code of lengths {lengths} fits {design_count(counts, fraction)} stable cells")
    meeting = [item for item in found if item.failure <= target and item.identity_bits >= least_bits]
    if meeting:
        return max(meeting, key=lambda item: (item.identity_bits, -item.failure)), True
    return min(found, key=lambda item: (item.identity_bits < least_bits, item.failure)), False


def size_code(error, counts, ones, target=1e-6, least_bits=64, check_bits=CHECK_BITS, fraction=None,
              lengths=BCH_LENGTHS, repetitions=REPETITIONS):
    """The code of choose_code, which must meet TARGET with LEAST_BITS."""
    chosen, met = choose_code(error, counts, ones, target, least_bits, check_bits, fraction, lengths, repetitions)
    if not met:
        raise SizingError(f"no code meets {target:g} with {least_bits} bits; nearest is {chosen.code}, "
                          f"failing {chosen.failure:.3g} with {chosen.identity_bits:.1f} bits")
    return chosen


def largest_error(counts, ones, target=1e-6, least_bits=64, check_bits=CHECK_BITS, lengths=BCH_LENGTHS,
                  repetitions=REPETITIONS, resolution=1e-5):
    """The largest bound of the stable bits' error at which some code of the family meets TARGET with
    LEAST_BITS, to RESOLUTION; 0 where none does even without errors. Used to compare families and
    masks before the error itself is measured."""
    def meets(error):
        return choose_code(error, counts, ones, target, least_bits, check_bits, None, lengths, repetitions)[1]

    if not meets(0.0):
        return 0.0
    low, high = 0.0, 0.5
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (middle, high) if meets(middle) else (low, middle)
    return low


def one_die_failure(block_probabilities, correctable):
    """One-die figure: the exact failure rate of one die from each of its symbols' own error chances.

    BLOCK_PROBABILITIES holds one list a block. Each block fails when more than CORRECTABLE of its
    symbols are wrong, which is a convolution over its symbols. This is a figure of that one die
    only, never a rate over dies.
    """
    blocks = [list(block) for block in block_probabilities]
    if not blocks or any(not block for block in blocks):
        raise ValueError("no blocks, or an empty block")
    good = 1.0
    for block in blocks:
        wrong = [1.0]
        for probability in block:
            _check_probability(probability)
            wrong = [(wrong[count] if count < len(wrong) else 0.0) * (1 - probability)
                     + (wrong[count - 1] * probability if count else 0.0)
                     for count in range(len(wrong) + 1)]
        good *= sum(wrong[:correctable + 1])
    return 1 - good


# Identification by a Hamming-distance threshold

def _distances(values, name):
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"{name}: at least two Hamming distances are needed")
    for value in values:
        if value != int(value) or value < 0:
            raise ValueError(f"{name}: {value} is not a Hamming distance")
    return values


def counted_rates(intra, inter, threshold):
    """(false acceptance, false rejection) counted from the samples; HD <= THRESHOLD is accepted."""
    intra, inter = _distances(intra, "within-class"), _distances(inter, "between-class")
    acceptance = sum(value <= threshold for value in inter) / len(inter)
    rejection = sum(value > threshold for value in intra) / len(intra)
    return acceptance, rejection


def _normal_below(mean, sigma, level):
    if sigma == 0:
        return 1.0 if mean <= level else 0.0
    return 0.5 * math.erfc((mean - level) / (sigma * math.sqrt(2)))


def _normal_above(mean, sigma, level):
    if sigma == 0:
        return 1.0 if mean > level else 0.0
    return 0.5 * math.erfc((level - mean) / (sigma * math.sqrt(2)))


def fitted_rates(intra_fit, inter_fit, threshold):
    """(false acceptance, false rejection) of two normal fits, each (mean, sigma); HD <= THRESHOLD is accepted.

    This follows section IV of Okumura et al., "A 128-bit Chip Identification Generating Scheme
    Exploiting SRAM Bitcells with Failure Rate of 4.45x10^-19", which calls the two rates false
    detection and false alarm, with no continuity correction.
    """
    return _normal_below(*inter_fit, threshold), _normal_above(*intra_fit, threshold)


def _fit(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def normal_rates(intra, inter, threshold):
    """(false acceptance, false rejection) from normal fits of the two HD samples."""
    intra, inter = _distances(intra, "within-class"), _distances(inter, "between-class")
    return fitted_rates(_fit(intra), _fit(inter), threshold)


def best_threshold(intra, inter, bits=CELLS, rates=normal_rates):
    """(threshold, false acceptance, false rejection) where the worse of the two is least.

    RATES is normal_rates or counted_rates. Among equal worst rates the lower threshold is taken.
    """
    best = None
    for threshold in range(bits + 1):
        acceptance, rejection = rates(intra, inter, threshold)
        if best is None or max(acceptance, rejection) < max(best[1], best[2]):
            best = (threshold, acceptance, rejection)
    return best
