"""Cell currents"""

from dataclasses import dataclass, field
from functools import cached_property

import numpy as np

from .checks import integer_code, numeric_array, numeric_scalar

UNIT = 2e-3 / 1024

MSB_COUNT = 15
MSB_WEIGHT = 64
ULSB_COUNT = 7
ULSB_WEIGHT = 8
LLSB_WEIGHTS = np.array([1.0, 2.0, 4.0])
DUMMY_WEIGHT = 1.0
CALDAC_WEIGHTS = np.array([0.25, 0.5, 1.0, 2.0, 4.0, 8.0])
ROUNDING_WEIGHT = 1 / 16

TRIM_TOP = 31
WORD_TOP = 63
WORD_CENTRE = 32

CALDAC_BITS = (np.arange(WORD_TOP + 1)[:, None] >> np.arange(len(CALDAC_WEIGHTS))) & 1


class TrimLaw:
    """Relative current of the VBL cells for each trim code 0..31."""

    def __init__(self, table):
        table = numeric_array("trim table", table, TRIM_TOP + 1)
        if np.any(table <= 0):
            raise ValueError("trim table must hold positive scale factors")
        self.table = table
        self.table.setflags(write=False)

    @classmethod
    def nominal(cls):
        return cls(0.95 + 0.10 * np.arange(TRIM_TOP + 1) / TRIM_TOP)

    @classmethod
    def measured(cls, table):
        return cls(table)

    def scale(self, trim):
        return float(self.table[integer_code("trim", trim, TRIM_TOP)])

    def inverse(self, scale):
        """Real trim code at which the law gives scale, interpolated linearly."""
        scale = numeric_scalar("scale", scale)
        if np.any(np.diff(self.table) <= 0):
            raise ValueError("trim table is not strictly increasing, so it has no inverse")
        if not self.table[0] <= scale <= self.table[-1]:
            raise ValueError(
                f"scale {scale:.6f} is outside the trim range "
                f"{self.table[0]:.6f}..{self.table[-1]:.6f}"
            )
        return float(np.interp(scale, self.table, np.arange(TRIM_TOP + 1)))

    def __repr__(self):
        return f"TrimLaw({self.table.tolist()})"


@dataclass(frozen=True, eq=False)
class Cells:
    """Cell currents in amperes.

    The MSB cells sit on the untrimmed bias. Every other array holds the
    current at a trim scale of 1.0 and is multiplied by the trim law.
    """

    msb: np.ndarray
    ulsb: np.ndarray
    llsb: np.ndarray
    dummy: float
    caldac: np.ndarray
    rounding: float
    trim_law: TrimLaw = field(default_factory=TrimLaw.nominal)

    def __post_init__(self):
        checked = {
            "msb": numeric_array("msb", self.msb, MSB_COUNT),
            "ulsb": numeric_array("ulsb", self.ulsb, ULSB_COUNT),
            "llsb": numeric_array("llsb", self.llsb, len(LLSB_WEIGHTS)),
            "dummy": numeric_scalar("dummy", self.dummy),
            "caldac": numeric_array("caldac", self.caldac, len(CALDAC_WEIGHTS)),
            "rounding": numeric_scalar("rounding", self.rounding),
        }
        for name, value in checked.items():
            if np.any(np.asarray(value) <= 0):
                raise ValueError(f"{name} currents must be positive")
            if isinstance(value, np.ndarray):
                value.setflags(write=False)
            object.__setattr__(self, name, value)
        if not isinstance(self.trim_law, TrimLaw):
            raise ValueError(f"trim_law must be a TrimLaw, got {type(self.trim_law).__name__}")

    # LSB-side cells at a trim code
    def scale(self, trim):
        return self.trim_law.scale(trim)

    def ulsb_at(self, trim):
        return self.ulsb * self.scale(trim)

    def llsb_at(self, trim):
        return self.llsb * self.scale(trim)

    def dummy_at(self, trim):
        return self.dummy * self.scale(trim)

    def caldac_at(self, trim):
        return self.caldac * self.scale(trim)

    def rounding_at(self, trim):
        return self.rounding * self.scale(trim)

    # Sums used by the searches and the transfer
    @cached_property
    def unscaled_reference(self):
        return float(self.ulsb.sum() + self.llsb.sum() + self.dummy)

    def reference(self, trim):
        """L, the ULSB, LLSB and dummy cells together."""
        return self.unscaled_reference * self.scale(trim)

    def caldac_current(self, word, trim):
        """Current of the CALDAC bits of word that are 1."""
        word = integer_code("word", word, WORD_TOP)
        return float(CALDAC_BITS[word] @ self.caldac) * self.scale(trim)

    def total(self, trim):
        lsb_side = self.unscaled_reference + float(self.caldac.sum()) + self.rounding
        return float(self.msb.sum()) + lsb_side * self.scale(trim)


def nominal_cells(trim_law=None, lsb_gain=1.0):
    """Cells at their nominal weights.

    lsb_gain scales every VBL cell against the MSB cells, as a systematic
    error between the two bias mirrors would.
    """
    lsb_gain = numeric_scalar("lsb_gain", lsb_gain)
    lsb_unit = UNIT * lsb_gain
    return Cells(
        msb=np.full(MSB_COUNT, MSB_WEIGHT * UNIT),
        ulsb=np.full(ULSB_COUNT, ULSB_WEIGHT * lsb_unit),
        llsb=LLSB_WEIGHTS * lsb_unit,
        dummy=DUMMY_WEIGHT * lsb_unit,
        caldac=CALDAC_WEIGHTS * lsb_unit,
        rounding=ROUNDING_WEIGHT * lsb_unit,
        trim_law=trim_law if trim_law is not None else TrimLaw.nominal(),
    )


def mismatched_cells(seed, sigma_msb, sigma_unit, trim_law=None, lsb_gain=1.0):
    """Nominal cells with seeded Gaussian mismatch.

    sigma_msb is the relative sigma of one MSB cell. sigma_unit is the
    relative sigma of a 1 I_u cell on VBL, and a VBL cell of weight n gets
    sigma_unit / sqrt(n), so the CALDAC and rounding cells below I_u spread
    more than a unit cell does.
    """
    sigma_msb = numeric_scalar("sigma_msb", sigma_msb)
    sigma_unit = numeric_scalar("sigma_unit", sigma_unit)
    if sigma_msb < 0 or sigma_unit < 0:
        raise ValueError("mismatch sigmas must not be negative")
    generator = np.random.default_rng(seed)
    nominal = nominal_cells(trim_law, lsb_gain)

    # Draw in field order so a seed always gives the same cells
    def spread(currents, weights, sigma):
        weights = np.broadcast_to(np.asarray(weights, dtype=float), np.shape(currents))
        relative = sigma / np.sqrt(weights)
        return currents * (1 + relative * generator.standard_normal(np.shape(currents)))

    return Cells(
        msb=spread(nominal.msb, 1.0, sigma_msb),
        ulsb=spread(nominal.ulsb, ULSB_WEIGHT, sigma_unit),
        llsb=spread(nominal.llsb, LLSB_WEIGHTS, sigma_unit),
        dummy=float(spread(nominal.dummy, DUMMY_WEIGHT, sigma_unit)),
        caldac=spread(nominal.caldac, CALDAC_WEIGHTS, sigma_unit),
        rounding=float(spread(nominal.rounding, ROUNDING_WEIGHT, sigma_unit)),
        trim_law=nominal.trim_law,
    )


@dataclass(frozen=True, eq=False)
class CellSpread:
    """Relative mismatch sigma of each cell kind.

    llsb and caldac hold one sigma for each of their cells. bias is the
    sigma of the ratio between the MSB bias and VBL, which moves every MSB
    cell of a die together.
    """

    msb: float
    ulsb: float
    llsb: np.ndarray
    dummy: float
    caldac: np.ndarray
    rounding: float
    bias: float = 0.0

    def __post_init__(self):
        checked = {
            "msb": numeric_scalar("msb sigma", self.msb),
            "ulsb": numeric_scalar("ulsb sigma", self.ulsb),
            "llsb": numeric_array("llsb sigma", self.llsb, len(LLSB_WEIGHTS)),
            "dummy": numeric_scalar("dummy sigma", self.dummy),
            "caldac": numeric_array("caldac sigma", self.caldac, len(CALDAC_WEIGHTS)),
            "rounding": numeric_scalar("rounding sigma", self.rounding),
            "bias": numeric_scalar("bias sigma", self.bias),
        }
        for name, value in checked.items():
            if np.any(np.asarray(value) < 0):
                raise ValueError(f"{name} sigma must not be negative")
            object.__setattr__(self, name, value)

    def scaled(self, factor):
        """The same spread with every sigma times factor, as a gate area 1/factor^2 would give."""
        factor = numeric_scalar("factor", factor)
        if factor < 0:
            raise ValueError(f"factor must not be negative, got {factor}")
        return CellSpread(self.msb * factor, self.ulsb * factor, self.llsb * factor, self.dummy * factor,
                          self.caldac * factor, self.rounding * factor, self.bias * factor)


def draw_cells(nominal, spread, generator):
    """One die: every cell of nominal times (1 + sigma z), z standard normal.

    The MSB cells also share one factor (1 + bias z), the bias mirrors'
    mismatch. Draws are taken in field order, so a generator's state always
    gives the same die.
    """
    if not isinstance(nominal, Cells):
        raise ValueError(f"nominal must be a Cells set, got {type(nominal).__name__}")
    if not isinstance(spread, CellSpread):
        raise ValueError(f"spread must be a CellSpread, got {type(spread).__name__}")

    def spread_out(currents, sigma):
        return currents * (1 + sigma * generator.standard_normal(np.shape(currents)))

    msb = spread_out(nominal.msb, spread.msb) * (1 + spread.bias * generator.standard_normal())
    return Cells(
        msb=msb,
        ulsb=spread_out(nominal.ulsb, spread.ulsb),
        llsb=spread_out(nominal.llsb, spread.llsb),
        dummy=float(spread_out(nominal.dummy, spread.dummy)),
        caldac=spread_out(nominal.caldac, spread.caldac),
        rounding=float(spread_out(nominal.rounding, spread.rounding)),
        trim_law=nominal.trim_law,
    )
