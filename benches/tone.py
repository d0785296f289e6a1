"""SFDR and power with a 10.16 MHz tone on transistors"""

import numpy as np

from kuscal_bench import (
    MSB_COUNT,
    PERIOD,
    SETTLE,
    TRIM_SETTLE,
    OperatingPoints,
    Runs,
    agreement,
    agreement_codes,
    cells_from_dc,
    clocked_agreement,
    command,
    check_agreement,
    comparator_model,
    comparison_loads,
    describe_cells,
    dc_states,
    integrator_farads,
    measured_trim_law,
)
from model.measure import coherent_tone_codes, sfdr_dbc
from model.search import calibrate

CURRENTS = ["i(vloadp)", "i(vloadn)", "i(vdda)"]
SIGNAL_BIN = 13
SAMPLES = 128
LEAD_IN = 32
START_TRIM = 16


def main():
    runs = Runs()

    # DC bench at the reset trim and words, with the trim law
    points = OperatingPoints(runs)
    states = dc_states(START_TRIM, trim_sides=False, trim_law=True)
    conversion = points.run("dc", states)
    law = measured_trim_law(conversion)
    cells = cells_from_dc(conversion, START_TRIM, law)
    describe_cells(cells, START_TRIM)
    print("trim law: " + " ".join(f"{value:.4f}" for value in law.table), flush=True)

    # Trim and words by the model's copy of the chip's comparisons
    compared_states = [state for state in states if not state[0].startswith("law")]
    compared = cells_from_dc(points.run("compared", comparison_loads(compared_states, conversion)), START_TRIM, law,
                             side="positive")
    stored = calibrate(compared, **comparator_model(runs, integrator_farads(runs)))
    words = [int(word) for word in stored.words]
    print(f"model: trim {stored.trim}, words " + " ".join(map(str, words)), flush=True)

    # Tone run, with the agreement codes first
    codes = coherent_tone_codes(SAMPLES, SIGNAL_BIN)
    order = np.concatenate((codes[SAMPLES - LEAD_IN:], codes))
    lines = SETTLE + agreement_codes()
    lines += [f"load 16 {stored.trim}"] + [f"load {j} {words[j]}" for j in range(1, MSB_COUNT + 1)]
    lines += [f"idle {TRIM_SETTLE}"]
    lines += [f"code {code} 1 tone{index}" for index, code in enumerate(order)]
    tone_log, tone_waves = runs.run("tone", lines, CURRENTS)
    check_agreement(agreement(conversion), agreement(clocked_agreement(tone_waves, tone_log)), ("DC", "tone"))

    # Each period's mean of I_P - I_N
    samples = []
    for index in range(LEAD_IN, LEAD_IN + SAMPLES):
        _, first_edge, _ = tone_log.codes[f"tone{index}"]
        start = first_edge + 1.5 * PERIOD
        samples.append(tone_waves.average("i(vloadp)", start, start + PERIOD)
                       - tone_waves.average("i(vloadn)", start, start + PERIOD))
    sfdr = sfdr_dbc(np.array(samples), SIGNAL_BIN)

    # Keep the record for the datasheet's spectrum
    np.savetxt(runs.folder / "tone_record.txt", np.array(samples),
               header=f"I_P - I_N in A, period means of a {SAMPLES}-sample tone at bin {SIGNAL_BIN}, {runs.corner}")

    # Analog supply over the same 128 periods
    _, first_edge, _ = tone_log.codes[f"tone{LEAD_IN}"]
    start = first_edge + 1.5 * PERIOD
    supply = -tone_waves.average("i(vdda)", start, start + SAMPLES * PERIOD)
    power = supply * runs.vdd

    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    command(main, "tone")
