"""Input checks"""

import math

import numpy as np


def numeric_array(name, values, length=None):
    """Return values as a 1-D float array, or raise ValueError naming the fault."""
    if values is None:
        raise ValueError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be numbers, got the string {values!r}")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise ValueError(f"{name} is not a regular array of numbers ({error})") from None
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be numbers, got {array.dtype} data")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if length is not None and array.size != length:
        raise ValueError(f"{name} must hold {length} values, got {array.size}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has non-finite values at index {bad[:5].tolist()}")
    return array.astype(float)


def numeric_scalar(name, value):
    """Return value as a finite float, or raise ValueError naming the fault."""
    if value is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(value)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number, got shape {array.shape}")
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a number, got {value!r}")
    result = float(array)
    if not math.isfinite(result):
        raise ValueError(f"{name} is not finite ({result})")
    return result


def positive_scalar(name, value):
    result = numeric_scalar(name, value)
    if result <= 0:
        raise ValueError(f"{name} must be positive, got {result}")
    return result


def integer_code(name, value, top):
    """Return value as an int in 0..top, or raise ValueError naming the fault."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        result = int(value)
    else:
        array = np.asarray(value)
        if array.ndim != 0 or array.dtype.kind not in "iu":
            raise ValueError(f"{name} must be an integer code, got {value!r}")
        result = int(array)
    if not 0 <= result <= top:
        raise ValueError(f"{name} must be in 0..{top}, got {result}")
    return result


def integer_codes(name, values, length, top):
    """Return whole-valued codes as an int array in 0..top, or raise ValueError."""
    array = numeric_array(name, values, length)
    if np.any(array != np.rint(array)):
        raise ValueError(f"{name} must hold whole codes, got {array.tolist()}")
    codes = array.astype(int)
    outside = np.flatnonzero((codes < 0) | (codes > top))
    if outside.size:
        raise ValueError(f"{name} must be in 0..{top}, index {outside[:5].tolist()} is not")
    return codes
