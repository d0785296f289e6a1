"""Seeded dies through calibration"""

from typing import NamedTuple

import numpy as np

from .cells import MSB_COUNT, WORD_CENTRE, Cells, CellSpread, TrimLaw, draw_cells, nominal_cells
from .checks import integer_code, numeric_scalar, positive_scalar
from .measure import dnl_inl
from .search import calibrate
from .transfer import transfer

RESET_TRIM = 16
CENTRE_WORDS = [WORD_CENTRE] * (MSB_COUNT + 1)


class Die(NamedTuple):
    trim: int
    words: np.ndarray
    clip: bool
    inl_raw: float
    inl_cal: float
    dnl_cal: float


def as_compared(cells, ratios):
    """The cells as the comparator sees them, each kind times its ratio.

    ratios maps a field of Cells to the ratio of its current with the drain
    at the integrators' mean voltage to its current at the conversion drain.
    """
    if not isinstance(cells, Cells):
        raise ValueError(f"cells must be a Cells set, got {type(cells).__name__}")
    fields = {name: getattr(cells, name) * positive_scalar(f"{name} ratio", ratios[name])
              for name in ("msb", "ulsb", "llsb", "dummy", "caldac", "rounding")}
    return Cells(trim_law=cells.trim_law, **fields)


def largest(values):
    return float(np.abs(values).max())


def run_die(cells, ratios, offset, noise, seed):
    """Calibrate one die on its compared cells and measure it at the conversion drain."""
    stored = calibrate(as_compared(cells, ratios), offset=offset, noise=noise, seed=seed)
    raw = dnl_inl(transfer(cells, RESET_TRIM, CENTRE_WORDS))
    calibrated = dnl_inl(transfer(cells, stored.trim, stored.words))
    return Die(stored.trim, stored.words, stored.clip, largest(raw.inl), largest(calibrated.inl),
               largest(calibrated.dnl))


def linearity_yield(inl, dnl=None, inl_limit=0.6, dnl_limit=0.5):
    """Share in % of dies with |INL| <= inl_limit, and |DNL| <= dnl_limit where given."""
    inl = np.asarray(inl, dtype=float)
    passed = inl <= inl_limit
    if dnl is not None:
        passed &= np.asarray(dnl, dtype=float) <= dnl_limit
    return float(100 * passed.mean())


def uncalibrated_yield(spread, count, seed, inl_limit=0.6, dnl_limit=0.5):
    """Yield of a design without trim or CALDAC, from ideal weights and spread."""
    count = integer_code("count", count, 1 << 20)
    generator = np.random.default_rng(seed)
    nominal = nominal_cells(trim_law=TrimLaw(np.ones(32)))
    inl, dnl = [], []
    for _ in range(count):
        result = dnl_inl(transfer(draw_cells(nominal, spread, generator), RESET_TRIM, CENTRE_WORDS))
        inl.append(largest(result.inl))
        dnl.append(largest(result.dnl))
    return linearity_yield(inl, dnl, inl_limit, dnl_limit)


def uncalibrated_msb_sigma(spread, target, count, seed, steps=24):
    """MSB sigma at which the uncalibrated design reaches target % yield.

    The other cells keep their sigma, so only the MSB gate area changes.
    Bisection on one seed keeps the draws common to every trial.
    """
    if not isinstance(spread, CellSpread):
        raise ValueError(f"spread must be a CellSpread, got {type(spread).__name__}")
    target = numeric_scalar("target", target)
    if not 0 < target <= 100:
        raise ValueError(f"target yield must lie in 0..100 %, got {target}")

    def with_msb(sigma):
        return CellSpread(sigma, spread.ulsb, spread.llsb, spread.dummy, spread.caldac, spread.rounding, 0.0)

    low, high = 0.0, spread.msb
    if uncalibrated_yield(with_msb(low), count, seed) < target:
        raise ValueError("the LSB cells alone miss the target yield, so no MSB sigma reaches it")
    if uncalibrated_yield(with_msb(high), count, seed) >= target:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if uncalibrated_yield(with_msb(middle), count, seed) >= target:
            low = middle
        else:
            high = middle
    return low
