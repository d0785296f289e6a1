"""Settling of the full-scale step"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 10e-9


def fail(message):
    print(f"step: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves, log = folder / "step_waves.txt", folder / "sequence.log"
    if not waves.exists() or not log.exists():
        fail(f"{waves.name} or {log.name} is missing in {folder}")

    # Find the edge that latches code 1023
    first_edge = None
    for line in log.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["code", "high"]:
            first_edge = float(fields[3]) * 1e-9
    if first_edge is None:
        fail("the sequence log has no code labelled high")
    data = np.loadtxt(waves, ndmin=2)
    time, out, clock = data[:, 0], data[:, 1] - data[:, 3], data[:, 5]
    vdd = clock.max()
    falling = np.nonzero((clock[:-1] >= vdd / 2) & (clock[1:] < vdd / 2))[0]
    edges = [time[i] for i in falling if time[i] > first_edge + PERIOD]
    if not edges:
        fail("no falling clock edge after the code was registered")
    latch = edges[0]

    # Band of 0.5 LSB around the settled waveform
    # Clock feedthrough repeats every period at a held code, so each point is
    # compared with the same clock phase three periods later.
    def mean(start, end):
        inside = (time >= start) & (time <= end)
        return float(np.trapezoid(out[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    if time[-1] < latch + 5 * PERIOD:
        fail("the run ends before the held code has settled for three periods")
    initial = mean(latch - 2 * PERIOD, latch - 0.2e-9)
    final = mean(latch + 3 * PERIOD, latch + 4 * PERIOD)
    band = 0.5 * abs(final - initial) / 1023
    window = (time >= latch) & (time <= latch + 2 * PERIOD)
    error = out[window] - np.interp(time[window] + 3 * PERIOD, time, out)
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        fail("the output never left the band: no step was seen")
    settle = time[window][min(outside[-1] + 1, window.sum() - 1)] - latch
    print(f"step {1e3 * (final - initial):.2f} mV, band {1e6 * band:.1f} uV, latched at {1e9 * latch:.3f} ns")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
