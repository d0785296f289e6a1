"""Static and dynamic measurements"""

import math
from typing import NamedTuple

import numpy as np

from .cells import MSB_COUNT
from .checks import integer_code, numeric_array, numeric_scalar, positive_scalar

CODES = 1024
TOP_CODE = CODES - 1


class Worst(NamedTuple):
    magnitude: float
    value: float
    index: int


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray
    lsb: float


def msb_dnl(out_below, out_at, lsb):
    """DNL in LSB of the 15 MSB transitions, from the outputs at codes 64j - 1 and 64j."""
    below = numeric_array("out_below", out_below, MSB_COUNT)
    at = numeric_array("out_at", out_at, MSB_COUNT)
    lsb = positive_scalar("lsb", lsb)
    return (at - below) / lsb - 1.0


def worst(dnl):
    """Largest magnitude in dnl, with its signed value and index."""
    values = numeric_array("dnl", dnl)
    index = int(np.argmax(np.abs(values)))
    return Worst(float(abs(values[index])), float(values[index]), index)


def lsb_endpoint(out0, out1023):
    low = numeric_scalar("out0", out0)
    high = numeric_scalar("out1023", out1023)
    if high <= low:
        raise ValueError(
            f"out1023 ({high:.6g}) must exceed out0 ({low:.6g}) to give a positive LSB"
        )
    return (high - low) / TOP_CODE


def dnl_inl(transfer):
    """DNL and endpoint INL in LSB for codes 0..1023.

    dnl[k] is the step from code k - 1 to code k, so dnl[64j] is the MSB
    transition j. dnl[0] has no step and is set to 0.
    """
    outputs = numeric_array("transfer", transfer, CODES)
    lsb = lsb_endpoint(outputs[0], outputs[-1])
    dnl = np.concatenate(([0.0], np.diff(outputs) / lsb - 1.0))
    inl = (outputs - outputs[0]) / lsb - np.arange(CODES)
    return Linearity(dnl, inl, lsb)


def coherent_record(samples, signal_bin):
    """A record of a power-of-two length with its signal bin inside 1..N/2 - 1."""
    record = numeric_array("samples", samples)
    count = record.size
    if count < 4 or count & (count - 1):
        raise ValueError(f"record length must be a power of two of at least 4, got {count}")
    signal_bin = integer_code("signal_bin", signal_bin, count // 2)
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal_bin must lie strictly inside 0..{count // 2}, got {signal_bin}")
    return record, count, signal_bin


def sfdr_dbc(samples, signal_bin):
    """SFDR in dBc of a coherent record, with no window.

    The fundamental is compared with the largest other bin from 1 to N/2.
    """
    record, count, signal_bin = coherent_record(samples, signal_bin)

    # Build the one-sided power spectrum
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1 : count // 2] *= 2

    # Compare the fundamental with the largest spur
    fundamental = power[signal_bin]
    others = np.delete(power, [0, signal_bin])
    spur = others.max()
    if fundamental == 0:
        raise ValueError(f"record has no power at signal bin {signal_bin}")
    if spur == 0:
        return math.inf
    return float(10 * np.log10(fundamental / spur))


def snr_db(samples, signal_bin, harmonics=5, noise_variance=0.0):
    """SNR in dB of a coherent record, with no window.

    Noise is every bin from 1 to N/2 but the signal and its harmonics 2 to
    harmonics (folded into the first Nyquist zone), plus noise_variance, a
    mean-square noise of each sample that the record does not carry.
    """
    record, count, signal_bin = coherent_record(samples, signal_bin)
    harmonics = integer_code("harmonics", harmonics, count)
    noise_variance = numeric_scalar("noise_variance", noise_variance)
    if noise_variance < 0:
        raise ValueError(f"noise_variance must not be negative, got {noise_variance}")

    # Mean-square power in each one-sided bin
    power = np.abs(np.fft.rfft(record)) ** 2 / count**2
    power[1 : count // 2] *= 2

    # Leave out DC, the signal and its folded harmonics
    excluded = {0, signal_bin}
    for order in range(2, harmonics + 1):
        folded = (order * signal_bin) % count
        excluded.add(min(folded, count - folded))
    noise = power[[k for k in range(power.size) if k not in excluded]].sum() + noise_variance
    if power[signal_bin] == 0:
        raise ValueError(f"record has no power at signal bin {signal_bin}")
    if noise == 0:
        return math.inf
    return float(10 * np.log10(power[signal_bin] / noise))


def coherent_tone_codes(samples=128, signal_bin=13, margin=4):
    """Codes of a coherent full-scale sine about mid-scale, kept margin codes from the rails."""
    samples = integer_code("samples", samples, 1 << 20)
    if samples < 4 or samples & (samples - 1):
        raise ValueError(f"samples must be a power of two of at least 4, got {samples}")
    signal_bin = integer_code("signal_bin", signal_bin, samples // 2)
    if not 0 < signal_bin < samples // 2:
        raise ValueError(f"signal_bin must lie strictly inside 0..{samples // 2}, got {signal_bin}")
    margin = numeric_scalar("margin", margin)
    if not 0 <= margin < TOP_CODE / 2:
        raise ValueError(f"margin must be in 0..{TOP_CODE / 2}, got {margin}")

    middle = TOP_CODE / 2
    phase = 2 * np.pi * signal_bin * np.arange(samples) / samples
    codes = np.rint(middle + (middle - margin) * np.sin(phase))
    return np.clip(codes, 0, TOP_CODE).astype(int)
