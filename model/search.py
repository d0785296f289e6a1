"""Trim and word searches"""

from typing import NamedTuple

import numpy as np

from .cells import MSB_COUNT, TRIM_TOP, WORD_CENTRE, WORD_TOP, Cells
from .checks import integer_code, numeric_scalar, positive_scalar

TRIM_BITS = 5
WORD_BITS = 6

# The rounding cell joins the trim's X for 12 of the 15 window cycles
WINDOW_CYCLES = 15
TRIM_ROUNDING_CYCLES = 12


class Comparator:
    """Latched comparison of two integration windows.

    Returns 1 when window A carried more current than window B. offset is
    the equivalent input offset current in amperes, added to window A.
    noise is the sigma of a Gaussian current drawn afresh for every decision.
    """

    def __init__(self, offset=0.0, noise=0.0, seed=None):
        self.offset = numeric_scalar("offset", offset)
        self.noise = numeric_scalar("noise", noise)
        if self.noise < 0:
            raise ValueError(f"noise must not be negative, got {self.noise}")
        self.generator = np.random.default_rng(seed) if self.noise > 0 else None

    def __call__(self, window_a, window_b):
        noise = self.generator.normal(0.0, self.noise) if self.generator is not None else 0.0
        return int(window_a + self.offset + noise > window_b)


class SearchResult(NamedTuple):
    value: int
    a: int
    b: int
    clip: bool


class Calibration(NamedTuple):
    trim: int
    words: np.ndarray
    clip: bool


def successive_approximation(bits, keep):
    """MSB-first SAR. keep(trial) decides whether the trial bit stays set."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if keep(trial):
            code = trial
    return code


def combine(a, b, top):
    """Store the swapped pair as floor((a + b + 1) / 2), with the clip flag."""
    value = min(max((a + b + 1) // 2, 0), top)
    clip = a in (0, top) or b in (0, top)
    return SearchResult(value, a, b, clip)


def search_trim(cells, comparator):
    """Trim SAR. X is the MSB mean plus 12/15 of the rounding cell, Y is L."""
    _check_cells(cells)
    msb_mean = float(cells.msb.mean())

    def x(trim):
        return msb_mean + cells.rounding_at(trim) * TRIM_ROUNDING_CYCLES / WINDOW_CYCLES

    def y(trim):
        return cells.reference(trim)

    # Search with X in window A
    a = successive_approximation(TRIM_BITS, lambda trim: comparator(x(trim), y(trim)) == 1)

    # Search again with Y in window A
    b = successive_approximation(TRIM_BITS, lambda trim: comparator(y(trim), x(trim)) == 0)

    return combine(a, b, TRIM_TOP)


def search_word(cells, code, trim, previous, comparator):
    """Word SAR for MSB code 1..15 at the stored trim, against w[code - 1]."""
    _check_cells(cells)
    code = _msb_code(code)
    trim = integer_code("trim", trim, TRIM_TOP)
    previous = integer_code("previous word", previous, WORD_TOP)
    cell = float(cells.msb[code - 1])

    def x(word):
        return cell + cells.caldac_current(word, trim)

    y = cells.reference(trim) + cells.caldac_current(previous, trim) + cells.rounding_at(trim)

    # Search with X in window A
    a = successive_approximation(WORD_BITS, lambda word: comparator(x(word), y) == 0)

    # Search again with Y in window A
    b = successive_approximation(WORD_BITS, lambda word: comparator(y, x(word)) == 1)

    return combine(a, b, WORD_TOP)


def calibrate(cells, offset=0.0, start_trim=None, start_w1=None, noise=0.0, seed=None):
    """Run the trim search and then words 1..15, as the "all codes" command does.

    With start_trim the trim search is skipped. With start_trim and
    start_w1 the search begins at word 2. clip is set when any search that
    ran ended at a rail in either orientation.
    """
    _check_cells(cells)
    comparator = Comparator(offset, noise, seed)
    words = np.full(MSB_COUNT + 1, WORD_CENTRE, dtype=int)
    clip = False

    # Find the trim
    if start_trim is None:
        if start_w1 is not None:
            raise ValueError("start_w1 needs start_trim, because w[1] only holds at its own trim")
        result = search_trim(cells, comparator)
        trim = result.value
        clip |= result.clip
    else:
        trim = integer_code("start_trim", start_trim, TRIM_TOP)

    # Find the words in code order
    first = 1
    if start_w1 is not None:
        words[1] = integer_code("start_w1", start_w1, WORD_TOP)
        first = 2
    for code in range(first, MSB_COUNT + 1):
        result = search_word(cells, code, trim, words[code - 1], comparator)
        words[code] = result.value
        clip |= result.clip

    words.setflags(write=False)
    return Calibration(trim, words, bool(clip))


def ideal_trim(cells):
    """Real trim code at which L equals the MSB mean."""
    _check_cells(cells)
    return cells.trim_law.inverse(float(cells.msb.mean()) / cells.unscaled_reference)


def ideal_word(cells, code, trim, previous):
    """Real word w* at which MSB cell code plus CALDAC(w*) equals L plus CALDAC(previous).

    CALDAC(w*) is interpolated linearly between codes, which needs a
    strictly increasing CALDAC.
    """
    _check_cells(cells)
    code = _msb_code(code)
    needed = (
        cells.reference(trim)
        + cells.caldac_current(previous, trim)
        - float(cells.msb[code - 1])
    )
    levels = np.array([cells.caldac_current(word, trim) for word in range(WORD_TOP + 1)])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("CALDAC is not monotonic at this trim, so the ideal word is ambiguous")
    if not levels[0] <= needed <= levels[-1]:
        raise ValueError(f"MSB cell {code} needs a word outside 0..{WORD_TOP}")
    return float(np.interp(needed, levels, np.arange(WORD_TOP + 1)))


def trim_error_steps(msb_mean, reference, step_down, step_up):
    """Stored trim less the real trim at which L meets the MSB mean, in local steps.

    reference is L at the stored trim. step_down and step_up are how much L
    falls to the code below and rises to the code above; either may be None
    at a range end, and the other then stands in.
    """
    msb_mean = positive_scalar("msb_mean", msb_mean)
    reference = positive_scalar("reference", reference)
    steps = [positive_scalar(name, step) for name, step in (("step_down", step_down), ("step_up", step_up))
             if step is not None]
    if not steps:
        raise ValueError("no trim step was measured on either side of the stored trim")
    gap = reference - msb_mean
    if gap > 0:
        step = step_down if step_down is not None else step_up
    else:
        step = step_up if step_up is not None else step_down
    return float(gap / step)


def word_error_steps(cells, code, trim, previous, stored):
    """Stored word less the real word that the same currents ask for, in local CALDAC steps."""
    stored = integer_code("stored word", stored, WORD_TOP)
    return stored - ideal_word(cells, code, trim, previous)


def _check_cells(cells):
    if not isinstance(cells, Cells):
        raise ValueError(f"cells must be a Cells set, got {type(cells).__name__}")


def _msb_code(code):
    code = integer_code("MSB code", code, MSB_COUNT)
    if code == 0:
        raise ValueError("MSB code 0 has no word to search, w[0] is fixed at 32")
    return code
