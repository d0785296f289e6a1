"""Clock-period samples with settling"""

from typing import NamedTuple

import numpy as np

from .checks import numeric_array
from .transfer import CODES, cell_states


class PeriodKernel(NamedTuple):
    """Share of a cell's step that each clock-period mean shows.

    rise[i] and fall[i] belong to the period first + i after the one in
    which the new code is registered at the output; a period before them
    shows none of the step and a period after them all of it.
    """

    first: int
    rise: np.ndarray
    fall: np.ndarray


def make_kernel(first, rise, fall, settled=0.01):
    """A kernel from measured shares, which must have settled by its last period."""
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or first > 0:
        raise ValueError(f"first must be an integer period of 0 or less, got {first!r}")
    rise = numeric_array("rise", rise)
    fall = numeric_array("fall", fall, rise.size)
    for name, shares in (("rise", rise), ("fall", fall)):
        if abs(shares[-1] - 1) > settled:
            raise ValueError(f"the {name} step has not settled in its last period: share {shares[-1]:.4f}")
    return PeriodKernel(int(first), rise, fall)


def period_means(cells, trim, words, codes, kernel):
    """Mean of I_P - I_N over each clock period of a periodic record of codes.

    Each period shows its own code's static output less the part of every
    nearby transition that has not yet arrived (or plus what arrives early),
    rising cells by kernel.rise and falling cells by kernel.fall.
    """
    if not isinstance(kernel, PeriodKernel):
        raise ValueError(f"kernel must be a PeriodKernel, got {type(kernel).__name__}")
    codes = numeric_array("codes", codes)
    if np.any(codes != np.rint(codes)) or codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError("codes must be whole numbers in 0..1023")
    codes = codes.astype(int)
    states, currents = cell_states(cells, trim, words)
    static = 2 * (states @ currents) - cells.total(trim)

    # Currents that move to IOUTP and away from it at each period's transition
    before, after = states[np.roll(codes, 1)], states[codes]
    rising = ((1 - before) * after) @ currents
    falling = (before * (1 - after)) @ currents

    # Subtract what has not arrived of each transition k periods back
    samples = static[codes].astype(float)
    for index in range(kernel.rise.size):
        lag = kernel.first + index
        present = 1.0 if lag >= 0 else 0.0
        missing_rise = present - kernel.rise[index]
        missing_fall = present - kernel.fall[index]
        samples -= 2 * (np.roll(rising, lag) * missing_rise - np.roll(falling, lag) * missing_fall)
    return samples
