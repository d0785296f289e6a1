"""Clock-period sample tests"""

import numpy as np
import pytest

from model import UNIT, nominal_cells, transfer
from model.cells import TrimLaw
from model.dynamic import make_kernel, period_means

LAW = TrimLaw(np.ones(32))
WORDS = [32] * 16


@pytest.fixture
def static():
    return transfer(nominal_cells(trim_law=LAW), 16, WORDS)


def means(codes, first, rise, fall):
    return period_means(nominal_cells(trim_law=LAW), 16, WORDS, codes, make_kernel(first, rise, fall))


def test_settled_kernel_gives_the_static_transfer(static):
    codes = [0, 1023, 511, 512, 64, 63]
    assert means(codes, 0, [1.0], [1.0]) == pytest.approx(static[codes], abs=1e-15)


def test_half_settled_alternation_sits_midway(static):
    samples = means([0, 1023] * 4, 0, [0.5, 1.0], [0.5, 1.0])
    assert samples == pytest.approx(np.full(8, (static[0] + static[1023]) / 2), abs=1e-15)


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_slow_edge_shows_only_on_its_own_transition(static, slow):
    rise, fall = ([0.5, 1.0], [1.0, 1.0]) if slow == "rise" else ([1.0, 1.0], [0.5, 1.0])
    samples = means([0, 1023, 1023, 0], 0, rise, fall)
    half = (static[1023] - static[0]) / 2
    expected = [static[0], static[1023] - half, static[1023], static[0] + half]
    if slow == "fall":
        expected[1], expected[3] = static[1023], static[0] + half
    else:
        expected[3] = static[0]
    assert samples == pytest.approx(expected, abs=1e-15)
    print(f"{slow} slow: {np.round(samples / UNIT, 3)} I_u")


def test_early_share_arrives_before_its_period(static):
    samples = means([0, 0, 1023, 1023], -1, [0.2, 1.0], [0.2, 1.0])
    step = static[1023] - static[0]
    assert samples[1] == pytest.approx(static[0] + 0.2 * step, abs=1e-15)
    assert samples[3] == pytest.approx(static[1023] - 0.2 * step, abs=1e-15)


def test_unsettled_kernel_fails():
    with pytest.raises(ValueError, match="not settled"):
        make_kernel(0, [0.5, 0.9], [0.5, 1.0])


@pytest.mark.parametrize("codes", [[0, 1024], [0.5, 3], [], [np.nan, 1]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        means(codes, 0, [1.0], [1.0])


def test_bad_kernel_fails():
    with pytest.raises(ValueError):
        make_kernel(1, [1.0], [1.0])
    with pytest.raises(ValueError):
        make_kernel(0, [1.0, 1.0], [1.0])
