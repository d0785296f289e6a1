"""Output after MSB transitions"""

import os
import sys
from pathlib import Path

import numpy as np

from waveform import PERIOD, MeasureError, falling_edges, latching_edge, mean, read_waves

SECOND_CYCLE = 2
SETTLED_CYCLE = 22


def read_log(path):
    """Held codes from the sequencer's log: (label, code, registering edge, cycles)."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing: the logic never ran")
    records, ended = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["code"]:
                records.append((fields[1], int(fields[2]), float(fields[3]) * 1e-9, int(fields[4])))
            elif fields[:1] == ["end"]:
                ended = True
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line '{line}'") from None
    if not ended:
        raise MeasureError(f"{path.name} has no end line: the run stopped before its command file did")
    if len(records) < 2:
        raise MeasureError(f"{path.name} holds fewer than two codes")
    return records


def cycle_mean(time, value, latch, cycle):
    return mean(time, value, latch + (cycle - 1) * PERIOD, latch + cycle * PERIOD)


def hold_errors(records, time, difference, clock):
    """LSB and, for every MSB transition, the second cycle against cycle 22, in LSB."""
    edges = falling_edges(time, clock)
    latches = [latching_edge(edges, registered) for _, _, registered, _ in records]

    # Scale from the lowest and highest codes, each over its last quiet cycle
    def settled(index):
        cycles = records[index][3]
        if cycles < 3:
            raise MeasureError(f"code {records[index][0]} is held {cycles} cycles, too short to settle")
        return cycle_mean(time, difference, latches[index], cycles - 1)

    codes = [code for _, code, _, _ in records]
    low, high = codes.index(min(codes)), codes.index(max(codes))
    if codes[low] == codes[high]:
        raise MeasureError("the run holds one code only, so it gives no LSB")
    lsb = (settled(high) - settled(low)) / (codes[high] - codes[low])
    if lsb <= 0:
        raise MeasureError("I_P - I_N does not rise with the code")

    # Second cycle of each MSB transition against the cycle 20 later
    # The next code's bits reach the latch inputs 4 ns before the end of the
    # hold, so a hold must outlast the settled cycle by one more cycle.
    transitions = []
    for index in range(1, len(records)):
        before, after = codes[index - 1] >> 6, codes[index] >> 6
        if before == after:
            continue
        label, code, _, cycles = records[index]
        if cycles < SETTLED_CYCLE + 1:
            raise MeasureError(f"code {label} is held {cycles} cycles, fewer than {SETTLED_CYCLE + 1}")
        second = cycle_mean(time, difference, latches[index], SECOND_CYCLE)
        final = cycle_mean(time, difference, latches[index], SETTLED_CYCLE)
        transitions.append((codes[index - 1], code, (second - final) / lsb))
    if not transitions:
        raise MeasureError("the run holds no MSB transition")
    return lsb, transitions


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        records = read_log(folder / "sequence.log")
        time, (current_p, current_n, clock) = read_waves(folder / "hold_waves.txt", 3)
        lsb, transitions = hold_errors(records, time, current_p - current_n, clock)
    except MeasureError as error:
        print(f"hold: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"hold: LSB of I_P - I_N is {lsb * 1e6:.4f} uA")
    for start, end, error in transitions:
        print(f"hold: {start} to {end}, cycle {SECOND_CYCLE} against cycle {SETTLED_CYCLE}: {error:+.6f} LSB")
    print(f"hold_error_lsb = {max(abs(error) for _, _, error in transitions):.6f}")


if __name__ == "__main__":
    main()
