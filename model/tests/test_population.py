"""Seeded die tests"""

import numpy as np
import pytest

from model import nominal_cells
from model.cells import CellSpread, draw_cells
from model.population import as_compared, linearity_yield, run_die, uncalibrated_msb_sigma, uncalibrated_yield

RATIOS = {"msb": 1.0, "ulsb": 1.0, "llsb": 1.0, "dummy": 1.0, "caldac": 1.0, "rounding": 1.0}


def spread(msb=0.0, unit=0.0, bias=0.0):
    return CellSpread(msb, unit, np.full(3, unit), unit, np.full(6, unit), unit, bias)


def test_zero_spread_draws_the_nominal_die():
    nominal = nominal_cells()
    die = draw_cells(nominal, spread(), np.random.default_rng(1))
    assert die.msb == pytest.approx(nominal.msb)
    assert die.caldac == pytest.approx(nominal.caldac)


def test_drawn_sigma_matches_the_spread():
    nominal = nominal_cells()
    generator = np.random.default_rng(2)
    msb = np.array([draw_cells(nominal, spread(0.01, 0.02), generator).msb for _ in range(400)])
    ulsb = np.array([draw_cells(nominal, spread(0.01, 0.02), generator).ulsb for _ in range(400)])
    print(f"drawn sigma: msb {np.std(msb / nominal.msb - 1):.4f}, ulsb {np.std(ulsb / nominal.ulsb - 1):.4f}")
    assert np.std(msb / nominal.msb - 1) == pytest.approx(0.01, rel=0.08)
    assert np.std(ulsb / nominal.ulsb - 1) == pytest.approx(0.02, rel=0.08)


def test_bias_moves_every_msb_cell_together():
    nominal = nominal_cells()
    die = draw_cells(nominal, spread(bias=0.03), np.random.default_rng(3))
    ratio = die.msb / nominal.msb
    assert np.ptp(ratio) < 1e-12
    assert abs(ratio[0] - 1) > 1e-4
    assert die.ulsb == pytest.approx(nominal.ulsb)


def test_compared_cells_take_their_ratios():
    ratios = dict(RATIOS, msb=0.99, caldac=1.02)
    cells = as_compared(nominal_cells(), ratios)
    assert cells.msb == pytest.approx(0.99 * nominal_cells().msb)
    assert cells.caldac == pytest.approx(1.02 * nominal_cells().caldac)
    assert cells.ulsb == pytest.approx(nominal_cells().ulsb)
    with pytest.raises(KeyError):
        as_compared(nominal_cells(), {"msb": 1.0})


def test_yield_counts_both_limits():
    inl = [0.1, 0.7, 0.5, 0.6]
    dnl = [0.6, 0.1, 0.1, 0.5]
    assert linearity_yield(inl) == 75.0
    assert linearity_yield(inl, dnl) == 50.0
    assert linearity_yield(inl[::-1], dnl[::-1]) == 50.0


def test_nominal_die_calibrates_flat():
    die = run_die(nominal_cells(), RATIOS, 0.0, 0.0, 1)
    print(f"nominal die: trim {die.trim}, INL raw {die.inl_raw:.3f}, calibrated {die.inl_cal:.3f} LSB")
    assert die.inl_cal < 0.3
    assert die.dnl_cal < 0.3
    assert not die.clip


def test_calibration_beats_a_large_msb_spread():
    generator = np.random.default_rng(4)
    cells = draw_cells(nominal_cells(), spread(0.01, 0.002), generator)
    die = run_die(cells, RATIOS, 0.0, 0.0, 1)
    print(f"one die: INL raw {die.inl_raw:.3f}, calibrated {die.inl_cal:.3f} LSB")
    assert die.inl_cal < die.inl_raw / 2


def test_uncalibrated_sigma_reaches_its_target():
    base = spread(0.01, 0.002)
    sigma = uncalibrated_msb_sigma(base, 90.0, 100, 7)
    print(f"uncalibrated msb sigma for 90 %: {100 * sigma:.3f} %")
    assert uncalibrated_yield(spread(sigma, 0.002), 100, 7) >= 90.0
    assert uncalibrated_yield(spread(1.1 * sigma, 0.002), 100, 7) < 90.0
    assert 0.0005 < sigma < 0.005


def test_uncalibrated_sigma_fails_when_the_lsb_cells_miss():
    with pytest.raises(ValueError, match="LSB cells alone"):
        uncalibrated_msb_sigma(spread(0.01, 0.2), 95.0, 50, 7)
