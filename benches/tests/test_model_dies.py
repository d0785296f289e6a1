"""Model bench reader tests"""

import numpy as np
import pytest

from kuscal_bench import UNIT, BenchError
from model_dies import ARRAY_CELLS, CALDAC_CELLS, cells_of, read_printed, spread_of

NOMINAL_ARRAY = UNIT * np.array([64.0] * 15 + [8.0] * 7 + [1.0, 2.0, 4.0, 1.0])
NOMINAL_CALDAC = UNIT * np.array([0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 1 / 16])


def copies(count, msb, unit, bias, vbl, seed=5):
    """Seeded copies with known sigmas, a per-copy VBL factor and an MSB bias factor."""
    generator = np.random.default_rng(seed)
    sigma = np.array([msb] * 15 + [unit] * 11)
    vbl_factor = 1 + vbl * generator.standard_normal(count)
    bias_factor = 1 + bias * generator.standard_normal(count)
    array = NOMINAL_ARRAY * (1 + sigma * generator.standard_normal((count, ARRAY_CELLS)))
    array[:, 15:] *= vbl_factor[:, None]
    array[:, :15] *= (vbl_factor * bias_factor)[:, None]
    caldac = NOMINAL_CALDAC * (1 + 2 * unit * generator.standard_normal((count, CALDAC_CELLS)))
    caldac *= vbl_factor[:, None]
    return array, caldac


def test_spread_recovers_known_sigmas():
    array, caldac = copies(3000, 0.006, 0.002, 0.004, 0.01)
    spread = spread_of(array, caldac)
    print(f"spread: msb {spread.msb:.5f}, ulsb {spread.ulsb:.5f}, caldac {np.round(spread.caldac, 5)}, "
          f"bias {spread.bias:.5f}")
    assert spread.msb == pytest.approx(0.006, rel=0.05)
    assert spread.ulsb == pytest.approx(0.002, rel=0.05)
    assert spread.caldac == pytest.approx(np.full(6, 0.004), rel=0.1)
    assert spread.bias == pytest.approx(0.004, rel=0.15)


def test_common_vbl_factor_stays_out_of_the_cells():
    array, caldac = copies(3000, 0.006, 0.002, 0.0, 0.03)
    spread = spread_of(array, caldac)
    assert spread.ulsb == pytest.approx(0.002, rel=0.05)
    assert spread.bias < 0.001


def test_bias_and_msb_spread_are_told_apart():
    wide_bias = spread_of(*copies(3000, 0.002, 0.002, 0.008, 0.0))
    wide_msb = spread_of(*copies(3000, 0.008, 0.002, 0.002, 0.0))
    assert wide_bias.msb == pytest.approx(0.002, rel=0.05) and wide_bias.bias == pytest.approx(0.008, rel=0.1)
    assert wide_msb.msb == pytest.approx(0.008, rel=0.05) and wide_msb.bias == pytest.approx(0.002, rel=0.3)


def test_cells_of_takes_gates_in_order():
    law = np.linspace(0.95, 1.05, 32)
    cells = cells_of(NOMINAL_ARRAY * np.arange(1, 27), NOMINAL_CALDAC, law)
    assert cells.msb[0] == pytest.approx(64 * UNIT) and cells.msb[-1] == pytest.approx(15 * 64 * UNIT)
    assert cells.ulsb[0] == pytest.approx(16 * 8 * UNIT)
    assert cells.dummy == pytest.approx(26 * UNIT)
    assert cells.rounding == pytest.approx(UNIT / 16)
    assert cells.trim_law.scale(16) == pytest.approx(1.0)


def test_cells_of_fails_on_a_falling_trim_law():
    law = np.linspace(0.95, 1.05, 32)
    law[20] = law[18]
    with pytest.raises(BenchError, match="not monotonic"):
        cells_of(NOMINAL_ARRAY, NOMINAL_CALDAC, law)


def test_printed_values_are_read_by_name_in_order():
    text = "\n".join(["i(vap0) = 1.5e-04", "i(vap1) = 2.0e-04", "noise i(vap0) = 3", "i(vap0) = -1.0e-09",
                      "i(vap0) = nan"])
    values = read_printed(text, ["i(vap0)", "i(vap1)", "i(vap2)"])
    assert values["i(vap0)"] == [1.5e-4, -1e-9]
    assert values["i(vap1)"] == [2e-4]
    assert values["i(vap2)"] == []
