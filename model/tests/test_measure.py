"""Measurement tests"""

import math

import numpy as np
import pytest

from model import (
    UNIT,
    coherent_tone_codes,
    dnl_inl,
    lsb_endpoint,
    msb_dnl,
    msb_transition_codes,
    sfdr_dbc,
    worst,
)

LSB = 2 * UNIT
START = -1.0e-3


def ramp(step_errors=None):
    """Ideal ramp in amperes with step errors in LSB planted at given codes."""
    outputs = START + LSB * np.arange(1024)
    for code, error in (step_errors or {}).items():
        outputs[code:] += error * LSB
    return outputs


def tone(count=128, signal_bin=13, spurs=None):
    """Unit sine at signal_bin plus spurs given as {bin: level in dBc}."""
    index = np.arange(count)
    record = np.sin(2 * np.pi * signal_bin * index / count)
    for spur_bin, level in (spurs or {}).items():
        amplitude = 10 ** (level / 20)
        record += amplitude * np.sin(2 * np.pi * spur_bin * index / count + 0.7)
    return record


# MSB DNL with planted step errors

PLANTED = [
    ({3: +0.3, 9: -0.7}, -0.7, 8),
    ({3: -0.7, 9: +0.3}, -0.7, 2),
    ({3: +0.7, 9: -0.3}, +0.7, 2),
    ({3: -0.3, 9: +0.7}, +0.7, 8),
]


@pytest.mark.parametrize("errors, worst_value, worst_index", PLANTED)
def test_msb_dnl_planted(errors, worst_value, worst_index):
    below, at = msb_transition_codes()
    outputs = ramp({64 * j: error for j, error in errors.items()})
    dnl = msb_dnl(outputs[below], outputs[at], LSB)

    expected = np.zeros(15)
    for j, error in errors.items():
        expected[j - 1] = error
    np.testing.assert_allclose(dnl, expected, atol=1e-9)

    result = worst(dnl)
    assert result.index == worst_index
    assert result.value == pytest.approx(worst_value, abs=1e-9)
    assert result.magnitude == pytest.approx(abs(worst_value), abs=1e-9)


def test_msb_transition_codes():
    below, at = msb_transition_codes()
    assert at.tolist() == [64 * j for j in range(1, 16)]
    assert (at - below).tolist() == [1] * 15


def test_worst_picks_first_of_equal_magnitudes():
    assert worst([0.1, -0.5, 0.5]) == (0.5, -0.5, 1)


# Endpoint LSB, DNL and INL

def test_lsb_endpoint_known():
    assert lsb_endpoint(1.0, 3.046) == pytest.approx(2.046 / 1023, rel=1e-12)


@pytest.mark.parametrize("first, second", [(+0.3, -0.7), (-0.7, +0.3)])
def test_dnl_inl_planted(first, second):
    outputs = ramp({192: first, 576: second})
    result = dnl_inl(outputs)

    # Planted errors move the endpoint LSB by their sum over 1023 steps
    stretch = 1 + (first + second) / 1023
    assert result.lsb == pytest.approx(LSB * stretch, rel=1e-12)

    assert result.dnl[0] == 0
    assert result.dnl[192] == pytest.approx((1 + first) / stretch - 1, abs=1e-9)
    assert result.dnl[576] == pytest.approx((1 + second) / stretch - 1, abs=1e-9)
    assert result.dnl[100] == pytest.approx(1 / stretch - 1, abs=1e-9)
    expected_index = 576 if abs(second) > abs(first) else 192
    assert worst(result.dnl).index == expected_index
    assert np.sign(worst(result.dnl).value) == np.sign(second if expected_index == 576 else first)

    assert result.inl[0] == pytest.approx(0, abs=1e-9)
    assert result.inl[1023] == pytest.approx(0, abs=1e-9)
    assert result.inl[191] == pytest.approx(191 / stretch - 191, abs=1e-9)
    assert result.inl[192] == pytest.approx((192 + first) / stretch - 192, abs=1e-9)
    assert result.inl[576] == pytest.approx((576 + first + second) / stretch - 576, abs=1e-9)


@pytest.mark.parametrize("bow", [+1.5, -0.8])
def test_inl_bow(bow):
    codes = np.arange(1024)
    outputs = START + LSB * (codes + bow * np.sin(np.pi * codes / 1023))
    result = dnl_inl(outputs)
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    np.testing.assert_allclose(result.inl, bow * np.sin(np.pi * codes / 1023), atol=1e-9)
    peak = worst(result.inl)
    assert peak.value == pytest.approx(bow, abs=1e-5)
    assert peak.index in (511, 512)


def test_dnl_inl_non_monotonic_is_measured():
    outputs = ramp({300: -1.5, 700: +1.5})
    result = dnl_inl(outputs)
    assert result.dnl[300] == pytest.approx(-1.5, abs=1e-9)
    assert result.dnl[700] == pytest.approx(+1.5, abs=1e-9)


# SFDR with planted spurs

@pytest.mark.parametrize("spur_bin", [5, 40, 63])
def test_sfdr_single_spur(spur_bin):
    assert sfdr_dbc(tone(spurs={spur_bin: -60.0}), 13) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize(
    "spurs, expected",
    [
        ({5: -50.0, 40: -65.0}, 50.0),
        ({5: -65.0, 40: -50.0}, 50.0),
        ({12: -72.0, 14: -57.5}, 57.5),
        ({12: -57.5, 14: -72.0}, 57.5),
    ],
)
def test_sfdr_picks_largest_spur(spurs, expected):
    assert sfdr_dbc(tone(spurs=spurs), 13) == pytest.approx(expected, abs=0.01)


def test_sfdr_spur_above_fundamental_is_negative():
    assert sfdr_dbc(tone(spurs={29: +6.0}), 13) == pytest.approx(-6.0, abs=0.01)


def test_sfdr_nyquist_spur():
    # A cosine at N/2 puts all its power in one real bin
    count = 128
    record = tone(count) + 1e-3 * np.cos(np.pi * np.arange(count))
    assert sfdr_dbc(record, 13) == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.01)


def test_sfdr_ignores_dc():
    assert sfdr_dbc(tone(spurs={40: -60.0}) + 5.0, 13) == pytest.approx(60.0, abs=0.01)


def test_sfdr_pure_tone_is_large():
    assert sfdr_dbc(tone(), 13) > 200


def test_coherent_tone_codes():
    codes = coherent_tone_codes()
    assert codes.shape == (128,)
    assert codes.dtype.kind == "i"
    assert codes.min() == 4 and codes.max() == 1019
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert int(np.argmax(spectrum)) == 13

    # Rounding to 10 bits alone must leave a clean tone
    sfdr = sfdr_dbc(codes, 13)
    print(f"coherent tone codes: SFDR {sfdr:.1f} dBc")
    assert 60 < sfdr < math.inf


# Missing or garbled inputs

GOOD_15 = np.arange(15.0)
GOOD_1024 = ramp()
GOOD_TONE = tone()

GARBLED_ARRAYS = [
    pytest.param(None, "missing", id="none"),
    pytest.param([], "empty", id="empty"),
    pytest.param("0.1 0.2", "string", id="string"),
    pytest.param(["0.1"] * 15, "numbers", id="strings"),
    pytest.param([1.0, None] * 8, "numbers", id="none-inside"),
    pytest.param([[1.0] * 15], "one-dimensional", id="2d"),
    pytest.param([True] * 15, "numbers", id="bool"),
]


@pytest.mark.parametrize("value, message", GARBLED_ARRAYS)
def test_msb_dnl_garbled_below(value, message):
    with pytest.raises(ValueError, match=message):
        msb_dnl(value, GOOD_15, LSB)


@pytest.mark.parametrize("value, message", GARBLED_ARRAYS)
def test_msb_dnl_garbled_at(value, message):
    with pytest.raises(ValueError, match=message):
        msb_dnl(GOOD_15, value, LSB)


@pytest.mark.parametrize(
    "below, at, lsb, message",
    [
        (GOOD_15[:14], GOOD_15, LSB, "out_below must hold 15"),
        (GOOD_15, np.arange(16.0), LSB, "out_at must hold 15"),
        (np.where(GOOD_15 == 4, np.nan, GOOD_15), GOOD_15, LSB, r"non-finite values at index \[4\]"),
        (GOOD_15, np.where(GOOD_15 == 2, np.inf, GOOD_15), LSB, r"non-finite values at index \[2\]"),
        (GOOD_15, GOOD_15, None, "lsb is missing"),
        (GOOD_15, GOOD_15, float("nan"), "lsb is not finite"),
        (GOOD_15, GOOD_15, "2e-6", "lsb must be a number"),
        (GOOD_15, GOOD_15, 0.0, "lsb must be positive"),
        (GOOD_15, GOOD_15, -LSB, "lsb must be positive"),
        (GOOD_15, GOOD_15, [LSB, LSB], "lsb must be a single number"),
    ],
)
def test_msb_dnl_bad_lengths_and_values(below, at, lsb, message):
    with pytest.raises(ValueError, match=message):
        msb_dnl(below, at, lsb)


@pytest.mark.parametrize("value, message", GARBLED_ARRAYS + [pytest.param([0.1, float("nan")], "non-finite", id="nan")])
def test_worst_garbled(value, message):
    with pytest.raises(ValueError, match=message):
        worst(value)


@pytest.mark.parametrize(
    "out0, out1023, message",
    [
        (None, 1.0, "out0 is missing"),
        (0.0, None, "out1023 is missing"),
        (float("nan"), 1.0, "out0 is not finite"),
        (0.0, "1.0", "out1023 must be a number"),
        (1.0, 0.5, "must exceed out0"),
        (1.0, 1.0, "must exceed out0"),
    ],
)
def test_lsb_endpoint_garbled(out0, out1023, message):
    with pytest.raises(ValueError, match=message):
        lsb_endpoint(out0, out1023)


@pytest.mark.parametrize(
    "value, message",
    GARBLED_ARRAYS
    + [
        pytest.param(GOOD_1024[:1023], "must hold 1024", id="short"),
        pytest.param(np.where(np.arange(1024) == 77, np.nan, GOOD_1024), r"index \[77\]", id="nan"),
        pytest.param(GOOD_1024[::-1], "must exceed out0", id="falling"),
    ],
)
def test_dnl_inl_garbled(value, message):
    with pytest.raises(ValueError, match=message):
        dnl_inl(value)


@pytest.mark.parametrize(
    "samples, signal_bin, message",
    [
        (None, 13, "samples is missing"),
        ([], 13, "samples is empty"),
        ("tone", 13, "string"),
        (GOOD_TONE[:100], 13, "power of two"),
        (GOOD_TONE[:2], 1, "power of two"),
        (np.where(np.arange(128) == 9, np.nan, GOOD_TONE), 13, r"index \[9\]"),
        (GOOD_TONE, None, "signal_bin is missing"),
        (GOOD_TONE, 0, "strictly inside"),
        (GOOD_TONE, 64, "strictly inside"),
        (GOOD_TONE, 65, "signal_bin must be in"),
        (GOOD_TONE, -3, "signal_bin must be in"),
        (GOOD_TONE, 13.0, "integer code"),
        (GOOD_TONE, "13", "integer code"),
        (np.zeros(128), 13, "no power at signal bin"),
    ],
)
def test_sfdr_garbled(samples, signal_bin, message):
    with pytest.raises(ValueError, match=message):
        sfdr_dbc(samples, signal_bin)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"samples": 100}, "power of two"),
        ({"signal_bin": 64}, "strictly inside"),
        ({"margin": -1}, "margin"),
        ({"margin": float("nan")}, "not finite"),
    ],
)
def test_coherent_tone_codes_garbled(arguments, message):
    with pytest.raises(ValueError, match=message):
        coherent_tone_codes(**arguments)


# SNR
def sine(count, signal_bin, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count)


def test_snr_of_a_sine_and_added_noise():
    from model.measure import snr_db

    # A^2 / 2 over sigma^2: 0.5 / 0.5e-4 is 40 dB
    assert snr_db(sine(128, 13), 13, noise_variance=0.5e-4) == pytest.approx(40.0, abs=1e-9)
    assert snr_db(sine(128, 13, 2.0), 13, noise_variance=0.5e-4) == pytest.approx(46.0206, abs=1e-3)


def test_snr_leaves_out_harmonics_but_not_spurs():
    from model.measure import snr_db

    record = sine(128, 13) + 0.01 * sine(128, 26) + 0.01 * sine(128, 39)
    assert snr_db(record, 13, noise_variance=0.5e-4) == pytest.approx(40.0, abs=1e-6)
    spur = sine(128, 13) + 0.01 * sine(128, 7)
    assert snr_db(spur, 13) == pytest.approx(40.0, abs=1e-6)
    assert snr_db(spur, 13, harmonics=1) == pytest.approx(40.0, abs=1e-6)


def test_snr_folds_harmonics_above_nyquist():
    from model.measure import snr_db

    # Bin 53's third harmonic at 159 folds to bin 31
    record = sine(128, 53) + 0.01 * sine(128, 31)
    assert snr_db(record, 53) > 200
    assert snr_db(record, 53, harmonics=2) == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("record", [np.zeros(100), np.array([np.nan] * 128), "abc", None])
def test_snr_fails_on_garbled_records(record):
    from model.measure import snr_db

    with pytest.raises(ValueError):
        snr_db(record, 13)
