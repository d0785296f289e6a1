"""Cell set tests"""

import numpy as np
import pytest

from model import UNIT, Cells, TrimLaw, mismatched_cells, nominal_cells


def test_nominal_weights():
    cells = nominal_cells()
    main_cells = cells.msb.sum() + cells.unscaled_reference
    assert main_cells == pytest.approx(2e-3, rel=1e-12)
    assert cells.unscaled_reference == pytest.approx(64 * UNIT, rel=1e-12)
    assert cells.caldac.tolist() == pytest.approx((UNIT * np.array([0.25, 0.5, 1, 2, 4, 8])).tolist())
    assert cells.rounding == pytest.approx(UNIT / 16)


def test_trim_scales_lsb_side_only():
    cells = nominal_cells()
    assert cells.scale(0) == pytest.approx(0.95)
    assert cells.scale(31) == pytest.approx(1.05)
    assert cells.reference(31) == pytest.approx(64 * UNIT * 1.05)
    assert cells.caldac_current(63, 0) == pytest.approx(15.75 * UNIT * 0.95)
    assert cells.rounding_at(31) == pytest.approx(UNIT / 16 * 1.05)
    assert cells.total(0) == pytest.approx(960 * UNIT + (64 + 15.75 + 1 / 16) * UNIT * 0.95)


def test_caldac_current_bits():
    cells = nominal_cells()
    assert cells.caldac_current(0, 16) == 0
    assert cells.caldac_current(32, 16) == pytest.approx(8 * UNIT * cells.scale(16))
    assert cells.caldac_current(0b000101, 16) == pytest.approx(1.25 * UNIT * cells.scale(16))


def test_measured_trim_law():
    table = np.linspace(0.9, 1.1, 32)
    cells = nominal_cells(trim_law=TrimLaw.measured(table))
    assert cells.scale(5) == pytest.approx(table[5])
    assert cells.trim_law.inverse(table[5]) == pytest.approx(5)
    assert cells.trim_law.inverse((table[5] + table[6]) / 2) == pytest.approx(5.5)


def test_non_monotonic_law_still_scales_but_has_no_inverse():
    table = np.linspace(0.9, 1.1, 32)
    table[16], table[15] = table[15], table[16]
    law = TrimLaw.measured(table)
    assert law.scale(16) == pytest.approx(table[16])
    with pytest.raises(ValueError, match="not strictly increasing"):
        law.inverse(1.0)


@pytest.mark.parametrize(
    "table, message",
    [
        (None, "trim table is missing"),
        (np.ones(31), "must hold 32"),
        (np.append(np.ones(31), np.nan), "non-finite"),
        (np.zeros(32), "positive"),
        ("0.95 1.05", "string"),
    ],
)
def test_bad_trim_table(table, message):
    with pytest.raises(ValueError, match=message):
        TrimLaw.measured(table)


def test_inverse_out_of_range():
    with pytest.raises(ValueError, match="outside the trim range"):
        TrimLaw.nominal().inverse(1.2)


def test_mismatch_is_seeded():
    first = mismatched_cells(7, sigma_msb=0.01, sigma_unit=0.01)
    second = mismatched_cells(7, sigma_msb=0.01, sigma_unit=0.01)
    other = mismatched_cells(8, sigma_msb=0.01, sigma_unit=0.01)
    np.testing.assert_array_equal(first.msb, second.msb)
    np.testing.assert_array_equal(first.caldac, second.caldac)
    assert not np.array_equal(first.msb, other.msb)


def test_zero_sigma_is_nominal():
    cells = mismatched_cells(3, sigma_msb=0.0, sigma_unit=0.0)
    nominal = nominal_cells()
    np.testing.assert_array_equal(cells.msb, nominal.msb)
    np.testing.assert_array_equal(cells.caldac, nominal.caldac)
    assert cells.rounding == nominal.rounding


def test_mismatch_sigmas():
    draws = [mismatched_cells(seed, sigma_msb=0.004, sigma_unit=0.02) for seed in range(400)]
    msb = np.array([cells.msb for cells in draws]) / (64 * UNIT) - 1
    caldac = np.array([cells.caldac for cells in draws]) / (UNIT * np.array([0.25, 0.5, 1, 2, 4, 8])) - 1
    ulsb = np.array([cells.ulsb for cells in draws]) / (8 * UNIT) - 1
    print(f"relative sigma: MSB {msb.std():.4f}, ULSB {ulsb.std():.4f}, CALDAC {caldac.std(axis=0).round(4)}")

    # A cell of n units spreads as sigma_unit / sqrt(n)
    assert msb.std() == pytest.approx(0.004, rel=0.1)
    assert ulsb.std() == pytest.approx(0.02 / np.sqrt(8), rel=0.1)
    assert caldac[:, 0].std() == pytest.approx(0.04, rel=0.1)
    assert caldac[:, 5].std() == pytest.approx(0.02 / np.sqrt(8), rel=0.1)


@pytest.mark.parametrize(
    "field, value, message",
    [
        ("msb", np.ones(14), "msb must hold 15"),
        ("ulsb", None, "ulsb is missing"),
        ("llsb", [1.0, float("nan"), 1.0], "llsb has non-finite"),
        ("caldac", -np.ones(6), "caldac currents must be positive"),
        ("dummy", "1e-6", "dummy must be a number"),
        ("rounding", [1e-7, 1e-7], "rounding must be a single number"),
    ],
)
def test_bad_cells(field, value, message):
    nominal = nominal_cells()
    fields = {
        "msb": nominal.msb,
        "ulsb": nominal.ulsb,
        "llsb": nominal.llsb,
        "dummy": nominal.dummy,
        "caldac": nominal.caldac,
        "rounding": nominal.rounding,
    }
    fields[field] = value
    with pytest.raises(ValueError, match=message):
        Cells(**fields)


def test_bad_mismatch_arguments():
    with pytest.raises(ValueError, match="must not be negative"):
        mismatched_cells(1, sigma_msb=-0.01, sigma_unit=0.01)
    with pytest.raises(ValueError, match="sigma_unit is missing"):
        mismatched_cells(1, sigma_msb=0.01, sigma_unit=None)
