"""Waveform measurements of the plain decks"""

import numpy as np

PERIOD = 10e-9


class MeasureError(ValueError):
    pass


def read_waves(path, columns):
    """Time and the vectors that wrdata wrote, one time column before each."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 10 or not np.isfinite(data).all():
        raise MeasureError(f"{path.name} does not hold {columns} finite vectors")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not rise")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def falling_edges(time, clock):
    """Times at which the clock falls through half its high level."""
    half = clock.max() / 2
    index = np.nonzero((clock[:-1] >= half) & (clock[1:] < half))[0]
    fraction = (clock[index] - half) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def latching_edge(edges, registered):
    """The falling edge at which the latches pass on a code registered at this time.

    The cells leave their flops one rising edge after the code is registered,
    and the latches pass them on at the following falling edge.
    """
    later = edges[edges > registered + PERIOD]
    if len(later) == 0:
        raise MeasureError(f"no falling clock edge follows the code registered at {registered * 1e9:.3f} ns")
    return float(later[0])


def mean(time, value, start, end):
    """Time average over [start, end], with the end points interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (end - start))
