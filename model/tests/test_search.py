"""Trim and word search tests"""

from dataclasses import replace

import numpy as np
import pytest

from model import (
    UNIT,
    Comparator,
    calibrate,
    dnl_inl,
    ideal_trim,
    ideal_word,
    mismatched_cells,
    msb_dnl,
    msb_transition_codes,
    nominal_cells,
    search_trim,
    search_word,
    transfer,
    trim_error_steps,
    word_error_steps,
    worst,
)

BASE = nominal_cells()
TRIM = 16
PREVIOUS = 32
CODE = 5
WORD_STEP = BASE.caldac_at(TRIM)[0]

# Nominal law, so one trim code moves L by L0 * 0.10 / 31
TRIM_SLOPE = 0.10 / 31
TRIM_STEP = BASE.unscaled_reference * TRIM_SLOPE

WORD_TARGETS = np.arange(28.0, 36.0, 0.02)
TRIM_TARGETS = np.arange(4.0, 27.5, 0.05)


def word_cells(target, trim=TRIM, previous=PREVIOUS, code=CODE):
    """Ideal cells except MSB cell code, sized so the ideal word is target."""
    msb = BASE.msb.copy()
    msb[code - 1] = (
        BASE.reference(trim)
        + BASE.caldac_current(previous, trim)
        - target * BASE.caldac_at(trim)[0]
    )
    return replace(BASE, msb=msb)


def trim_cells(target):
    """Ideal cells with every MSB cell equal to L at real trim code target."""
    scale = 0.95 + TRIM_SLOPE * target
    return replace(BASE, msb=np.full(15, BASE.unscaled_reference * scale))


def rounding_shift(target):
    """Trim shift from the rounding cell, in trim steps.

    The rounding cell, present for 12 of the 15 window cycles, moves the
    decision point of both orientations by g R / (s (L0 - R)) with
    R = 12/15 R0, about 0.24 trim step.
    """
    scale = 0.95 + TRIM_SLOPE * target
    reference = BASE.unscaled_reference
    rounding = BASE.rounding * 12 / 15
    return scale * rounding / (TRIM_SLOPE * (reference - rounding))


@pytest.fixture(scope="module")
def word_sweep_cells():
    cells = [word_cells(target) for target in WORD_TARGETS]
    for target, case in zip(WORD_TARGETS, cells):
        assert ideal_word(case, CODE, TRIM, PREVIOUS) == pytest.approx(target, abs=1e-9)
    return cells


@pytest.fixture(scope="module")
def trim_sweep_cells():
    cells = [trim_cells(target) for target in TRIM_TARGETS]
    for target, case in zip(TRIM_TARGETS, cells):
        assert ideal_trim(case) == pytest.approx(target, abs=1e-9)
    return cells


def word_errors(cells, offset_steps):
    comparator = Comparator(offset_steps * WORD_STEP)
    results = [search_word(case, CODE, TRIM, PREVIOUS, comparator) for case in cells]
    assert not any(result.clip for result in results)
    return np.array([result.value for result in results]) - WORD_TARGETS


def trim_errors(cells, offset_steps):
    """Errors of the unclipped trim searches, with their targets."""
    comparator = Comparator(offset_steps * TRIM_STEP)
    results = [search_trim(case, comparator) for case in cells]
    kept = np.array([not result.clip for result in results])
    values = np.array([result.value for result in results])
    return values[kept] - TRIM_TARGETS[kept], TRIM_TARGETS[kept]


# Word sweep over ideal word and offset

WORD_OFFSETS = sorted(set(np.round(np.arange(-4.0, 4.001, 0.125), 3)) | {-20.1, -6.3, -2.05, 2.05, 6.3, 20.1})


@pytest.mark.parametrize("offset_steps", WORD_OFFSETS)
def test_word_within_three_quarter_step(word_sweep_cells, offset_steps):
    errors = word_errors(word_sweep_cells, offset_steps)
    print(f"offset {offset_steps:+.3f} step: word error {errors.min():+.3f}..{errors.max():+.3f}")
    assert errors.max() < 0.75 + 1e-9
    assert errors.min() > -0.75 - 1e-9


@pytest.mark.parametrize("trim, previous", [(2, 20), (29, 45)])
def test_word_within_three_quarter_step_other_trims(trim, previous):
    step = BASE.caldac_at(trim)[0]
    worst_error = 0.0
    for target in np.arange(previous - 3.0, previous + 3.0, 0.07):
        cells = word_cells(target, trim, previous)
        for offset_steps in (-2.5, -0.5, 0.0, 0.5, 1.25, 3.0):
            result = search_word(cells, CODE, trim, previous, Comparator(offset_steps * step))
            error = result.value - target
            assert abs(error) < 0.75 + 1e-9, (target, offset_steps, result)
            worst_error = max(worst_error, abs(error))
    print(f"trim {trim}, previous word {previous}: worst word error {worst_error:.3f} step")


def test_word_bias_depends_on_offset(word_sweep_cells):
    # The mean error follows a triangle in the offset, one step in period
    offsets = np.arange(-2.0, 2.0, 1 / 16)
    means = np.array([word_errors(word_sweep_cells, offset).mean() for offset in offsets])
    for offset, mean in zip(offsets, means):
        print(f"offset {offset:+.4f} step: mean word error {mean:+.3f}")
    assert np.all(np.abs(means) < 0.25 + 0.02)
    assert means[offsets == 0.0][0] == pytest.approx(-0.25, abs=0.02)
    assert means[offsets == 0.5][0] == pytest.approx(+0.25, abs=0.02)
    assert means.mean() == pytest.approx(0.0, abs=0.01)


# Trim sweep over ideal trim and offset

TRIM_OFFSETS = sorted(set(np.round(np.arange(-3.0, 3.001, 0.125), 3)) | {-6.3, 6.3})


@pytest.mark.parametrize("offset_steps", TRIM_OFFSETS)
def test_trim_within_rounding_bound(trim_sweep_cells, offset_steps):
    errors, targets = trim_errors(trim_sweep_cells, offset_steps)
    shift = rounding_shift(targets)
    print(f"offset {offset_steps:+.3f} step: trim error {errors.min():+.3f}..{errors.max():+.3f}")
    assert len(errors) > 0.5 * len(TRIM_TARGETS)
    assert np.all(errors < shift + 0.5 + 1e-9)
    assert np.all(errors > shift - 1.0 - 1e-9)


def test_trim_within_three_quarter_step(trim_sweep_cells):
    for offset_steps in TRIM_OFFSETS:
        errors, _ = trim_errors(trim_sweep_cells, offset_steps)
        assert np.all(np.abs(errors) < 0.75 + 1e-9), offset_steps


# Orientation against brute force

def brute_word(cells, code, trim, previous, offset):
    """Expected pair for a monotonic CALDAC, from the comparisons written out."""
    x = [cells.msb[code - 1] + cells.caldac_current(word, trim) for word in range(64)]
    y = cells.reference(trim) + cells.caldac_current(previous, trim) + cells.rounding_at(trim)

    # X in window A, the bit stays while the comparator reads 0
    a = max([0] + [word for word in range(64) if not x[word] + offset > y])

    # Y in window A, the bit stays while the comparator reads 1
    b = max([0] + [word for word in range(64) if y + offset > x[word]])
    return a, b


def brute_trim(cells, offset):
    mean = cells.msb.mean()
    x = [mean + cells.rounding_at(trim) for trim in range(32)]
    y = [cells.reference(trim) for trim in range(32)]

    # X in window A, the bit stays while the comparator reads 1
    a = max([0] + [trim for trim in range(32) if x[trim] + offset > y[trim]])

    # Y in window A, the bit stays while the comparator reads 0
    b = max([0] + [trim for trim in range(32) if not y[trim] + offset > x[trim]])
    return a, b


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
@pytest.mark.parametrize("offset_steps", [0.0, 1.3, -2.7, 40.0, -40.0])
def test_word_orientation_brute_force(seed, offset_steps):
    cells = mismatched_cells(seed, sigma_msb=0.01, sigma_unit=0.01)
    trim = 15
    levels = [cells.caldac_current(word, trim) for word in range(64)]
    assert np.all(np.diff(levels) > 0)
    offset = offset_steps * WORD_STEP
    for code, previous in [(1, 32), (7, 10), (15, 50)]:
        a, b = brute_word(cells, code, trim, previous, offset)
        result = search_word(cells, code, trim, previous, Comparator(offset))
        assert (result.a, result.b) == (a, b)
        assert result.value == (a + b + 1) // 2
        assert result.clip == (a in (0, 63) or b in (0, 63))


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
@pytest.mark.parametrize("offset_steps", [0.0, 1.3, -2.7, 40.0, -40.0])
def test_trim_orientation_brute_force(seed, offset_steps):
    cells = mismatched_cells(seed, sigma_msb=0.01, sigma_unit=0.01)
    a, b = brute_trim(cells, offset_steps * TRIM_STEP)
    result = search_trim(cells, Comparator(offset_steps * TRIM_STEP))
    assert (result.a, result.b) == (a, b)
    assert result.value == (a + b + 1) // 2
    assert result.clip == (a in (0, 31) or b in (0, 31))


@pytest.mark.parametrize(
    "offset_steps, expected",
    [(0.0, (40, 40, 40)), (+1.5, (39, 42, 41)), (-1.5, (42, 39, 41)), (+0.5, (40, 41, 41))],
)
def test_word_planted(offset_steps, expected):
    # Ideal word 40.6, so the rounding cell puts both decisions at 40.85
    result = search_word(word_cells(40.6), CODE, TRIM, PREVIOUS, Comparator(offset_steps * WORD_STEP))
    assert (result.a, result.b, result.value) == expected
    assert not result.clip


@pytest.mark.parametrize(
    "offset_steps, expected",
    [(0.0, (12, 12, 12)), (+1.5, (14, 11, 13)), (-1.5, (11, 14, 13)), (+2.0, (14, 10, 12))],
)
def test_trim_planted(offset_steps, expected):
    # Ideal trim 12.4, so the rounding cell puts both decisions near 12.70
    result = search_trim(trim_cells(12.4), Comparator(offset_steps * TRIM_STEP))
    assert (result.a, result.b, result.value) == expected
    assert not result.clip


# Full calibration

@pytest.mark.parametrize("seed", [11, 12, 13])
def test_calibrate_resumes_from_trim_and_first_word(seed):
    cells = mismatched_cells(seed, sigma_msb=0.01, sigma_unit=0.01)
    offset = 0.7 * WORD_STEP
    full = calibrate(cells, offset=offset)
    from_trim = calibrate(cells, offset=offset, start_trim=full.trim)
    from_word = calibrate(cells, offset=offset, start_trim=full.trim, start_w1=full.words[1])
    print(f"seed {seed}: trim {full.trim}, words {full.words.tolist()}, clip {full.clip}")
    assert full.words[0] == 32
    assert from_trim.trim == from_word.trim == full.trim
    assert from_trim.words.tolist() == full.words.tolist()
    assert from_word.words.tolist() == full.words.tolist()


def test_calibrate_start_word_keeps_given_value():
    result = calibrate(BASE, start_trim=20, start_w1=5)
    assert result.trim == 20
    assert result.words[:2].tolist() == [32, 5]


@pytest.mark.parametrize("gain", [0.97, 1.0, 1.02])
def test_calibrate_trims_out_bias_error(gain):
    cells = nominal_cells(lsb_gain=gain)
    target = ideal_trim(cells)
    result = calibrate(cells)
    shift = rounding_shift(target)
    print(f"lsb gain {gain}: ideal trim {target:.2f}, stored {result.trim}")
    assert shift - 1 < result.trim - target < shift + 0.5


@pytest.mark.parametrize("seed", [21, 22, 23, 24, 25])
def test_calibration_flattens_msb_dnl(seed):
    cells = mismatched_cells(seed, sigma_msb=0.01, sigma_unit=0.005)
    below, at = msb_transition_codes()
    result = calibrate(cells, offset=1.7 * WORD_STEP)
    assert not result.clip

    outputs = transfer(cells, result.trim, result.words)
    calibrated = worst(msb_dnl(outputs[below], outputs[at], dnl_inl(outputs).lsb))

    raw_outputs = transfer(cells, result.trim, [32] * 16)
    raw = worst(msb_dnl(raw_outputs[below], raw_outputs[at], dnl_inl(raw_outputs).lsb))

    print(f"seed {seed}: worst MSB DNL {raw.value:+.3f} LSB raw, {calibrated.value:+.3f} LSB calibrated")

    # Word rounding allows 0.75 * I_u / 4 per side of a step, 0.19 LSB
    assert calibrated.magnitude < 0.25
    assert raw.magnitude > 2 * calibrated.magnitude


def test_clip_on_oversized_msb_cell():
    msb = BASE.msb.copy()
    msb[4] += 20 * UNIT
    cells = replace(BASE, msb=msb)
    result = calibrate(cells)
    assert result.clip
    assert result.words[5] == 0


def test_clip_on_trim_out_of_range():
    cells = nominal_cells(lsb_gain=0.9)
    result = search_trim(cells, Comparator())
    assert result.clip
    assert result.value == 31


def test_noise_is_seeded():
    cells = mismatched_cells(5, sigma_msb=0.01, sigma_unit=0.01)
    first = calibrate(cells, noise=0.5 * WORD_STEP, seed=99)
    second = calibrate(cells, noise=0.5 * WORD_STEP, seed=99)
    assert first.trim == second.trim
    assert first.words.tolist() == second.words.tolist()


# Bad inputs

@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"start_w1": 30}, "start_w1 needs start_trim"),
        ({"start_trim": 32}, r"start_trim must be in 0\.\.31"),
        ({"start_trim": 3.0}, "start_trim must be an integer"),
        ({"start_trim": 10, "start_w1": 64}, r"start_w1 must be in 0\.\.63"),
        ({"start_trim": 10, "start_w1": "5"}, "start_w1 must be an integer"),
        ({"offset": float("nan")}, "offset is not finite"),
        ({"offset": None}, "offset is missing"),
        ({"noise": -1e-9}, "noise must not be negative"),
    ],
)
def test_calibrate_bad_arguments(arguments, message):
    with pytest.raises(ValueError, match=message):
        calibrate(BASE, **arguments)


def test_calibrate_needs_cells():
    with pytest.raises(ValueError, match="cells must be a Cells set"):
        calibrate(None)


@pytest.mark.parametrize(
    "code, trim, previous, message",
    [
        (0, 16, 32, "MSB code 0 has no word"),
        (16, 16, 32, r"MSB code must be in 0\.\.15"),
        (5, None, 32, "trim is missing"),
        (5, 16, 64, r"previous word must be in 0\.\.63"),
    ],
)
def test_search_word_bad_arguments(code, trim, previous, message):
    with pytest.raises(ValueError, match=message):
        search_word(BASE, code, trim, previous, Comparator())


# Stored results against the ideal ones of the same currents
def test_trim_error_sign_and_side():
    mean = 64 * UNIT
    # L one and a half down-steps above the mean: the stored trim is high
    assert trim_error_steps(mean, mean + 1.5e-7, 1e-7, 4e-7) == pytest.approx(1.5)
    # L half an up-step below the mean: the stored trim is low, on the up-step
    assert trim_error_steps(mean, mean - 2e-7, 1e-7, 4e-7) == pytest.approx(-0.5)


def test_trim_error_at_a_range_end_uses_the_other_step():
    mean = 64 * UNIT
    assert trim_error_steps(mean, mean + 3e-7, None, 2e-7) == pytest.approx(1.5)
    assert trim_error_steps(mean, mean - 3e-7, 1e-7, None) == pytest.approx(-3.0)


@pytest.mark.parametrize("arguments, message", [
    ((64 * UNIT, 64 * UNIT, None, None), "no trim step"),
    ((64 * UNIT, 64 * UNIT, -1e-7, 1e-7), "step_down must be positive"),
    ((64 * UNIT, float("nan"), 1e-7, 1e-7), "reference"),
])
def test_trim_error_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        trim_error_steps(*arguments)


def test_word_error_matches_the_ideal_word():
    for target, stored in ((33.3, 33), (30.8, 32), (33.3, 34)):
        cells = word_cells(target)
        assert word_error_steps(cells, CODE, TRIM, PREVIOUS, stored) == pytest.approx(stored - target, abs=1e-9)


def test_word_error_bad_stored_word():
    with pytest.raises(ValueError, match="stored word"):
        word_error_steps(word_cells(33.0), CODE, TRIM, PREVIOUS, 64)
