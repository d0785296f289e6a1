"""Conversion transfer"""

import numpy as np

from .cells import CALDAC_WEIGHTS, LLSB_WEIGHTS, MSB_COUNT, TRIM_TOP, WORD_CENTRE, WORD_TOP, Cells
from .checks import integer_code, integer_codes

CODES = 1024


def msb_transition_codes():
    """Codes 64j - 1 and 64j for the 15 MSB transitions, j = 1..15."""
    at = 64 * np.arange(1, MSB_COUNT + 1)
    return at - 1, at


def transfer(cells, trim, words):
    """Differential output I_P - I_N in amperes for codes 0..1023."""
    if not isinstance(cells, Cells):
        raise ValueError(f"cells must be a Cells set, got {type(cells).__name__}")
    trim = integer_code("trim", trim, TRIM_TOP)
    words = integer_codes("words", words, MSB_COUNT + 1, WORD_TOP)
    if words[0] != WORD_CENTRE:
        raise ValueError(f"w[0] is fixed at {WORD_CENTRE}, got {words[0]}")

    # Split each code into its segments
    codes = np.arange(CODES)
    msb_code = codes >> 6
    ulsb_code = (codes >> 3) & 7
    llsb_code = codes & 7

    # Sum the cells steered to IOUTP
    msb_sum = np.concatenate(([0.0], np.cumsum(cells.msb)))
    ulsb_sum = np.concatenate(([0.0], np.cumsum(cells.ulsb_at(trim))))
    llsb_bits = (llsb_code[:, None] >> np.arange(len(LLSB_WEIGHTS))) & 1
    caldac_bits = (words[msb_code][:, None] >> np.arange(len(CALDAC_WEIGHTS))) & 1
    positive = (
        msb_sum[msb_code]
        + ulsb_sum[ulsb_code]
        + llsb_bits @ cells.llsb_at(trim)
        + caldac_bits @ cells.caldac_at(trim)
    )

    # Everything else, dummy and rounding cell included, is on IOUTN
    negative = cells.total(trim) - positive
    return positive - negative
