"""Settling of the full-scale step"""

import os
import sys
from pathlib import Path

import numpy as np

from waveform import PERIOD, MeasureError, falling_edges, latching_edge, mean, read_waves

SETTLED_PERIODS = 100
WINDOW_PERIODS = 5
FULL_SCALE_CODES = 1023


def read_latch_code(path, label="high"):
    """The time at which the code labelled high is registered."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing: the logic never ran")
    registered = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["code", label]:
            try:
                registered = float(fields[3]) * 1e-9
            except (IndexError, ValueError):
                raise MeasureError(f"{path.name}: unreadable line '{line}'") from None
    if registered is None:
        raise MeasureError(f"{path.name} has no code labelled {label}")
    return registered


def read_step_waves(path):
    """Time, the output difference and the clock, as wrdata wrote them."""
    time, (out, clock) = read_waves(path, 2)
    return time, out, clock


def settling(time, out, clock, registered):
    """Step size, band and the time from the latching edge to the last exit from the band."""

    # Find the edge that latches the code
    latch = latching_edge(falling_edges(time, clock), registered)
    settled_start = latch + SETTLED_PERIODS * PERIOD
    if time[-1] < settled_start + WINDOW_PERIODS * PERIOD:
        raise MeasureError(f"the run ends before the code has been held {SETTLED_PERIODS + WINDOW_PERIODS} periods")

    # Band of 0.5 LSB around the value held 1 us later
    initial = mean(time, out, latch - 2 * PERIOD, latch - 0.2e-9)
    final = mean(time, out, settled_start, settled_start + PERIOD)
    band = 0.5 * abs(final - initial) / FULL_SCALE_CODES

    # Compare each point with the same clock phase 100 periods later
    # Clock feedthrough repeats every period at a held code, so it cancels,
    # while a bias tail of hundreds of nanoseconds still shows.
    window = (time >= latch) & (time <= latch + WINDOW_PERIODS * PERIOD)
    points = time[window]
    error = np.abs(out[window] - np.interp(points + SETTLED_PERIODS * PERIOD, time, out))
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise MeasureError("the output never left the band: no step was seen")
    last = outside[-1]
    if last == len(points) - 1:
        raise MeasureError(f"the output is still outside the band {WINDOW_PERIODS} periods after the step")

    # Interpolate the last exit between the simulator's points
    share = (error[last] - band) / (error[last] - error[last + 1])
    exit_time = points[last] + share * (points[last + 1] - points[last])
    return final - initial, band, latch, exit_time - latch


def feedthrough(time, out, latch):
    """Peak-to-peak output over one held period before the step and 1 us after it.

    Each window starts just before a latching edge and takes that edge's kick.
    Returns the larger of the two.
    """
    windows = [(latch - PERIOD - 0.2e-9, latch - 0.2e-9)]
    windows.append((latch + SETTLED_PERIODS * PERIOD - 0.2e-9, latch + (SETTLED_PERIODS + 1) * PERIOD - 0.2e-9))
    swings = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few points between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        swings.append(float(np.ptp(out[inside])))
    return max(swings)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        registered = read_latch_code(folder / "sequence.log")
        time, out, clock = read_step_waves(folder / "step_waves.txt")
        step, band, latch, settle = settling(time, out, clock, registered)
        kick = feedthrough(time, out, latch)
    except MeasureError as error:
        print(f"step: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"step: {1e3 * step:.2f} mV, band {1e6 * band:.1f} uV, latched at {1e9 * latch:.3f} ns")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"feedthrough_uv = {kick * 1e6:.1f}")
    print(f"feedthrough_lsb = {kick / (2 * band):.3f}")


if __name__ == "__main__":
    main()
