"""MSB-transition drift over supply and temperature"""

import numpy as np

from kuscal_bench import (
    MSB_COUNT,
    RESET_TRIM,
    RESET_WORD,
    AGREEMENT_CODES,
    Condition,
    OperatingPoints,
    Runs,
    agreement,
    cells_from_dc,
    check_agreement,
    command,
    comparator_model,
    comparison_loads,
    dc_states,
    describe_cells,
    input_levels,
    integrator_farads,
    measured_trim_law,
    transition_states,
    transitions,
)
from model.measure import worst
from model.search import calibrate

# The ends of the supply and temperature range
ENDS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]


def main():
    runs = Runs()
    points = OperatingPoints(runs)
    own = Condition(runs.vdd, runs.temp)

    # DC bench at the reset trim, with the trim law
    states = dc_states(RESET_TRIM, trim_sides=False, trim_law=True)
    conversion = points.run("dc", states)
    law = measured_trim_law(conversion)
    cells = cells_from_dc(conversion, RESET_TRIM, law)
    describe_cells(cells, RESET_TRIM)

    # Trim and words by the model's copy of the chip's comparisons, at the corner's own condition
    compared_states = [state for state in states if not state[0].startswith("law")]
    compared = cells_from_dc(points.run("compared", comparison_loads(compared_states, conversion)), RESET_TRIM,
                             law, side="positive")
    stored = calibrate(compared, **comparator_model(runs, integrator_farads(runs)))
    words = [int(word) for word in stored.words]
    print(f"model: trim {stored.trim}, words " + " ".join(map(str, words)), flush=True)

    # The same trim and words at the corner's condition and at the four ends
    conditions = [("own", own)] + [(f"end{index}", Condition(*end)) for index, end in enumerate(ENDS, start=1)]
    step_states = [(label, input_levels(code, RESET_WORD, RESET_TRIM)) for label, code in AGREEMENT_CODES]
    for name, condition in conditions:
        step_states += transition_states(name, condition, stored.trim, words)
    stepped = points.run("steps", step_states)
    check_agreement(agreement(conversion), agreement(stepped), ("DC", "steps"))

    # Change of every transition from the corner's own condition
    dnl = {name: transitions(stepped, name) for name, _ in conditions}
    change = np.array([dnl[name] - dnl["own"] for name, _ in conditions[1:]])
    header = "  ".join(f"{condition.vdd:.2f} V {condition.temp:+.0f} C" for _, condition in conditions)
    print(" j  " + header + "   (calibrated DNL in LSB)", flush=True)
    for j in range(MSB_COUNT):
        print(f"{j + 1:2d}  " + "  ".join(f"{dnl[name][j]:+13.3f}" for name, _ in conditions), flush=True)
    for (name, condition), row in zip(conditions[1:], change):
        print(f"{condition.vdd:.2f} V {condition.temp:+.0f} C: calibrated DNL {worst(dnl[name]).magnitude:.4f} LSB, "
              f"largest change {np.abs(row).max():.4f} LSB at j = {np.abs(row).argmax() + 1}", flush=True)

    print(f"dnl_cal_own_lsb = {worst(dnl['own']).magnitude:.4f}")
    print(f"dnl_cal_ends_lsb = {max(worst(dnl[name]).magnitude for name, _ in conditions[1:]):.4f}")
    print(f"dnl_drift_lsb = {np.abs(change).max():.4f}")


if __name__ == "__main__":
    command(main, "drift")
