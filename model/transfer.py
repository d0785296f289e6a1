"""Conversion transfer"""

import numpy as np

from .cells import CALDAC_WEIGHTS, LLSB_WEIGHTS, MSB_COUNT, TRIM_TOP, WORD_CENTRE, WORD_TOP, Cells
from .checks import integer_code, integer_codes

CODES = 1024


def msb_transition_codes():
    """Codes 64j - 1 and 64j for the 15 MSB transitions, j = 1..15."""
    at = 64 * np.arange(1, MSB_COUNT + 1)
    return at - 1, at


def cell_states(cells, trim, words):
    """Which switched cells sit on IOUTP at each code, and their currents.

    Returns (states, currents): states is a 1024 x 28 array of 0 and 1 over
    the MSB, ULSB, LLSB and CALDAC cells in that order, and currents holds
    those cells at the trim. The dummy and the rounding cell stay on IOUTN.
    """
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

    # Thermometer, binary and CALDAC bits
    msb_bits = np.arange(MSB_COUNT)[None, :] < msb_code[:, None]
    ulsb_bits = np.arange(len(cells.ulsb))[None, :] < ulsb_code[:, None]
    llsb_bits = (llsb_code[:, None] >> np.arange(len(LLSB_WEIGHTS))) & 1
    caldac_bits = (words[msb_code][:, None] >> np.arange(len(CALDAC_WEIGHTS))) & 1
    states = np.hstack((msb_bits, ulsb_bits, llsb_bits, caldac_bits)).astype(int)
    currents = np.concatenate((cells.msb, cells.ulsb_at(trim), cells.llsb_at(trim), cells.caldac_at(trim)))
    return states, currents


def transfer(cells, trim, words):
    """Differential output I_P - I_N in amperes for codes 0..1023."""
    states, currents = cell_states(cells, trim, words)

    # Everything not on IOUTP, dummy and rounding cell included, is on IOUTN
    positive = states @ currents
    negative = cells.total(trim) - positive
    return positive - negative
