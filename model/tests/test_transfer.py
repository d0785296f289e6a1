"""Conversion transfer tests"""

from dataclasses import replace

import numpy as np
import pytest

from model import UNIT, Cells, TrimLaw, dnl_inl, msb_transition_codes, nominal_cells, transfer, worst

# Trim law with exactly unity scale at code 16 and 1.5 at code 7
TABLE = 1 + 0.10 * (np.arange(32) - 16) / 31
TABLE[7] = 1.5
LAW = TrimLaw.measured(TABLE)


def distinct_cells():
    """Cells whose currents differ enough to tell each one apart."""
    return Cells(
        msb=UNIT * (64 + 0.1 * np.arange(1, 16)),
        ulsb=UNIT * (8 + 0.01 * np.arange(1, 8)),
        llsb=UNIT * np.array([1.001, 2.002, 4.004]),
        dummy=UNIT * 1.0003,
        caldac=UNIT * np.array([0.25, 0.5, 1.0, 2.0, 4.0, 8.0]) * 1.0001,
        rounding=UNIT / 16,
        trim_law=LAW,
    )


def test_ideal_transfer_is_a_straight_line():
    cells = nominal_cells(trim_law=LAW)
    outputs = transfer(cells, 16, [32] * 16)
    result = dnl_inl(outputs)
    print(f"ideal transfer: worst DNL {worst(result.dnl).value:+.2e}, worst INL {worst(result.inl).value:+.2e}")

    # Offset-binary centre puts 8 I_u of CALDAC on IOUTP, 7.75 I_u and the rounding cell on IOUTN
    assert result.lsb == pytest.approx(2 * UNIT, rel=1e-12)
    assert outputs[0] == pytest.approx((2 * 8 - 1039.8125) * UNIT, rel=1e-12)
    assert outputs[1023] == pytest.approx((2 * (1023 + 8) - 1039.8125) * UNIT, rel=1e-12)
    assert worst(result.dnl).magnitude < 1e-9
    assert worst(result.inl).magnitude < 1e-9


@pytest.mark.parametrize("code", [0, 1, 7, 8, 63, 64, 238, 511, 512, 1023])
def test_code_by_hand(code):
    cells = distinct_cells()
    trim = 7
    words = [32, 1, 2, 41, 4, 5, 6, 7, 63, 9, 10, 11, 12, 13, 14, 0]
    scale = 1.5

    # Split the code into its segments
    msb_code, ulsb_code, llsb_code = code // 64, (code // 8) % 8, code % 8
    word = words[msb_code]

    positive = cells.msb[:msb_code].sum()
    positive += scale * cells.ulsb[:ulsb_code].sum()
    positive += scale * sum(cells.llsb[k] for k in range(3) if llsb_code & (1 << k))
    positive += scale * sum(cells.caldac[k] for k in range(6) if word & (1 << k))
    everything = cells.msb.sum() + scale * (
        cells.ulsb.sum() + cells.llsb.sum() + cells.dummy + cells.caldac.sum() + cells.rounding
    )
    expected = positive - (everything - positive)

    assert transfer(cells, trim, words)[code] == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_msb_steps():
    cells = distinct_cells()
    trim = 16
    words = [32, 30, 34, 31, 32, 33, 29, 35, 28, 36, 27, 37, 26, 38, 25, 39]
    outputs = transfer(cells, trim, words)
    below, at = msb_transition_codes()
    for j in range(1, 16):
        # Step in I_P, doubled because I_N falls by the same amount
        step = (
            cells.msb[j - 1]
            + cells.caldac_current(words[j], trim)
            - cells.caldac_current(words[j - 1], trim)
            - cells.ulsb_at(trim).sum()
            - cells.llsb_at(trim).sum()
        )
        assert outputs[at[j - 1]] - outputs[below[j - 1]] == pytest.approx(2 * step, rel=1e-9)


def test_word_only_acts_on_its_own_segment():
    cells = distinct_cells()
    words = np.full(16, 32)
    reference = transfer(cells, 16, words)
    # Word 40 adds bit 3 (2 I_u) to word 32
    words[6] = 40
    changed = transfer(cells, 16, words)
    moved = np.flatnonzero(~np.isclose(changed, reference, rtol=0, atol=1e-15))
    assert moved.tolist() == list(range(6 * 64, 7 * 64))
    np.testing.assert_allclose(changed[moved] - reference[moved], 2 * 2 * UNIT * 1.0001, rtol=1e-9)


@pytest.mark.parametrize(
    "trim, words, message",
    [
        (16, [32] * 15, "words must hold 16"),
        (16, [31] + [32] * 15, "w\\[0\\] is fixed at 32"),
        (16, [32] * 15 + [64], r"words must be in 0\.\.63"),
        (16, [32] * 15 + [-1], r"words must be in 0\.\.63"),
        (16, [32] * 15 + [32.5], "whole codes"),
        (16, [32] * 15 + [float("nan")], "non-finite"),
        (16, ["32"] * 16, "numbers"),
        (16, None, "words is missing"),
        (32, [32] * 16, r"trim must be in 0\.\.31"),
        (None, [32] * 16, "trim is missing"),
        ("16", [32] * 16, "trim must be an integer"),
    ],
)
def test_transfer_bad_arguments(trim, words, message):
    with pytest.raises(ValueError, match=message):
        transfer(nominal_cells(), trim, words)


def test_transfer_needs_cells():
    with pytest.raises(ValueError, match="cells must be a Cells set"):
        transfer([1.0] * 15, 16, [32] * 16)


def test_transfer_accepts_whole_float_words():
    cells = nominal_cells()
    np.testing.assert_array_equal(
        transfer(cells, 16, np.full(16, 32.0)), transfer(cells, 16, np.full(16, 32))
    )


def test_replace_revalidates():
    with pytest.raises(ValueError, match="msb must hold 15"):
        replace(nominal_cells(), msb=np.ones(14))
