"""CALDAC step, major carry and trim law on operating points"""

import numpy as np

from kuscal_bench import (
    RESET_TRIM,
    OperatingPoints,
    Runs,
    UNIT,
    command,
    half_steps,
    input_levels,
    measured_trim_law,
)
from model.cells import TRIM_TOP, WORD_TOP

# CALDAC words around the major carry, and its ends
WORDS = (0, 31, 32, WORD_TOP)


def main():
    runs = Runs()
    points = OperatingPoints(runs)

    # MSB cell 1 with the CALDAC at each word, then L at every trim code
    states = [(f"word{word}", input_levels(64, word, RESET_TRIM)) for word in WORDS]
    for code in range(TRIM_TOP + 1):
        states.append((f"law{code}_0", input_levels(0, 32, code)))
        states.append((f"law{code}_63", input_levels(63, 32, code)))
    measured = points.run("caldac", states)
    half = half_steps(measured)

    # Mean step over the whole range, and the step from 31 to 32 against it
    step = (half[f"word{WORD_TOP}"] - half["word0"]) / WORD_TOP
    carry = (half["word32"] - half["word31"]) / step - 1
    print(f"caldac: mean step {step / UNIT:.4f} I_u, 31 to 32 {(half['word32'] - half['word31']) / UNIT:.4f} I_u",
          flush=True)

    # Trim law relative to L at the reset trim
    law = measured_trim_law(measured).table
    steps = np.diff(law)
    print("trim law: " + " ".join(f"{value:.4f}" for value in law), flush=True)

    # One CALDAC step moves an MSB transition by step / I_u LSB
    print(f"caldac_step_lsb = {step / UNIT:.4f}")
    print(f"caldac_carry_steps = {carry:.4f}")
    print(f"trim_low_pct = {100 * (law[0] - 1):.3f}")
    print(f"trim_high_pct = {100 * (law[-1] - 1):.3f}")
    print(f"trim_step_min_pct = {100 * steps.min():.4f}")
    print(f"trim_step_max_pct = {100 * steps.max():.4f}")


if __name__ == "__main__":
    command(main, "caldac")
