"""MSB-transition DNL on transistors"""

import numpy as np

from kuscal_bench import (
    AGREEMENT_CODES,
    MSB_COUNT,
    PERIOD,
    RESET_TRIM,
    RESET_WORD,
    UNIT,
    SETTLE,
    TRIM_SETTLE,
    BenchError,
    OperatingPoints,
    Runs,
    agreement,
    agreement_codes,
    cells_from_dc,
    clocked_agreement,
    command,
    check_agreement,
    comparison_loads,
    comparator_model,
    describe_cells,
    dc_states,
    input_levels,
    integrator_farads,
    output,
    transition_states,
    transitions,
    trim_steps,
)
from model.measure import msb_dnl, worst
from model.search import calibrate, trim_error_steps, word_error_steps
from model.transfer import msb_transition_codes, transfer

CURRENTS = ["i(vloadp)", "i(vloadn)"]
INTEGRATORS = ["v(xdut.xcmp.inta)", "v(xdut.xcmp.intb)"]
TRIM_CYCLES = 530
WORD_CYCLES = 444

# Command 3 stores w[1] this many cycles after it is issued: the trim search,
# the stored trim's hold and the code-1 search, with two cycles to spare
WORD1_STORED = TRIM_CYCLES + TRIM_SETTLE + WORD_CYCLES + 2


def step_codes(tag):
    """Endpoints, then the codes on both sides of every MSB transition."""
    below, at = msb_transition_codes()
    lines = [f"code 0 2 {tag}_0", f"code 1023 2 {tag}_1023"]
    for j, (low, high) in enumerate(zip(below, at), start=1):
        lines += [f"code {low} 2 {tag}_below{j}", f"code {high} 2 {tag}_at{j}"]

    # The last code is held one cycle more, because loads may follow it
    lines[-1] = lines[-1].replace(" 2 ", " 3 ")
    return lines


def stepped_dnl(waves, sequence, tag):
    def differential(label):
        positive, negative = output(waves, sequence, f"{tag}_{label}")
        return positive - negative

    lsb = (differential("1023") - differential("0")) / 1023
    below = [differential(f"below{j}") for j in range(1, MSB_COUNT + 1)]
    at = [differential(f"at{j}") for j in range(1, MSB_COUNT + 1)]
    return msb_dnl(below, at, lsb)


def integrator_drop(waves, sequence):
    """INTA over window A of the code-1 search's first comparison.

    The code-1 search starts once the trim search and the stored trim's hold
    are over. INTA sits at VDD from the precharge until the window opens in cycle 2,
    and holds its final value from cycle 17 to the next precharge in cycle 37,
    so both samples stand a few cycles clear of any edge.
    """
    issued = [time for time, text in sequence.starts if text == "issue 3 0"]
    if len(issued) != 1:
        raise BenchError("the sequence log does not show command 3 issued once")
    start = issued[0] + (TRIM_CYCLES + TRIM_SETTLE) * PERIOD
    before = waves.highest(INTEGRATORS[0], start, start + 8 * PERIOD)
    after = waves.at(INTEGRATORS[0], start + 26 * PERIOD)
    return before - after


def main():
    runs = Runs()

    # Command 3 on transistors, read back once w[1] is stored
    calibration = SETTLE + agreement_codes() + ["issue 3 0", f"idle {WORD1_STORED}", "dump"]
    sequence, waves = runs.run("cal", calibration, CURRENTS + INTEGRATORS)
    if sequence.trim is None or 1 not in sequence.words or sequence.busy != 1:
        raise BenchError("the calibration run did not read back the trim and w[1] while command 3 ran")
    trim, w1 = sequence.trim, sequence.words[1]
    cal_agreement = agreement(clocked_agreement(waves, sequence))
    drop = integrator_drop(waves, sequence)
    print(f"transistors: trim {trim}, w[1] {w1}, cal_clip {sequence.clip}", flush=True)

    # DC bench of the same circuit and seed at the transistors' trim
    points = OperatingPoints(runs)
    states = dc_states(trim)
    conversion = points.run("dc", states)
    check_agreement(cal_agreement, agreement(conversion), ("calibration", "DC"))
    cells = cells_from_dc(conversion, trim)
    describe_cells(cells, trim)

    # The same cells with their drains where the integrators hold them
    compared = cells_from_dc(points.run("compared", comparison_loads(states, conversion)), trim, side="positive")
    print(f"compared against conversion: msb {compared.msb.mean() / cells.msb.mean():.5f}, "
          f"L {compared.reference(trim) / cells.reference(trim):.5f}", flush=True)

    # Integrator drop against the DC currents
    window_current = cells.msb[0] + cells.caldac_current(32, trim)
    farads = integrator_farads(runs)
    expected = 15 * PERIOD * window_current / farads
    print(f"integrator drop = {drop * 1e3:.2f} mV, 15 cycles x {window_current * 1e6:.2f} uA / {farads * 1e12:.2f} pF "
          f"= {expected * 1e3:.2f} mV (ratio {drop / expected:.4f})", flush=True)

    # Stored trim and code-1 word against the ideal ones of the same currents
    step_down, step_up = trim_steps(conversion, cells, trim)
    trim_error = trim_error_steps(cells.msb.mean(), cells.reference(trim), step_down, step_up)
    w1_error = word_error_steps(cells, 1, trim, 32, w1)
    steps_text = " ".join(f"{name} {value / UNIT:.4f} I_u" for name, value in (("down", step_down), ("up", step_up))
                          if value is not None)
    print(f"trim steps: {steps_text}; trim error {trim_error:+.3f} steps, w[1] error {w1_error:+.3f} steps",
          flush=True)

    # Model words from the transistors' trim and code-1 word, compared as the chip compares
    comparator = comparator_model(runs, farads)
    own = calibrate(compared, **comparator)
    print(f"model alone: trim {own.trim}, w[1] {own.words[1]} (transistors: trim {trim}, w[1] {w1})", flush=True)
    model = calibrate(compared, start_trim=trim, start_w1=w1, **comparator)
    words = [int(word) for word in model.words]
    print("words: " + " ".join(str(word) for word in words), flush=True)

    # DNL before calibration: the same die at the reset trim and words
    # These points get a sweep of their own, because appended to the DC sweep the
    # change of trim left most of them stepping gmin.
    reset_states = [(label, input_levels(code, RESET_WORD, RESET_TRIM)) for label, code in AGREEMENT_CODES]
    reset_states += transition_states("reset", None, RESET_TRIM, [RESET_WORD] * (MSB_COUNT + 1))
    reset = points.run("reset", reset_states)
    check_agreement(cal_agreement, agreement(reset), ("calibration", "reset"))
    raw = transitions(reset, "reset")

    # DNL at the stored trim, from the DC run's own steps, with every word at its centre
    below, at = msb_transition_codes()
    centre = transfer(cells, trim, [RESET_WORD] * (MSB_COUNT + 1))
    trimmed = msb_dnl(centre[below], centre[at], (centre[1023] - centre[0]) / 1023)

    # Transistor steps with the calibrated words
    steps = SETTLE + [f"load 16 {trim}"] + [f"load {j} {words[j]}" for j in range(1, MSB_COUNT + 1)]
    steps += [f"idle {TRIM_SETTLE}"] + step_codes("cal")
    step_log, step_waves = runs.run("steps", steps, CURRENTS)
    calibrated = stepped_dnl(step_waves, step_log, "cal")

    # Model DNL on the same words
    model_out = transfer(cells, trim, words)
    model_lsb = (model_out[1023] - model_out[0]) / 1023
    model_dnl = msb_dnl(model_out[below], model_out[at], model_lsb)
    gap = np.abs(model_dnl - calibrated)

    print(f"raw: reset trim {RESET_TRIM}, every word {RESET_WORD}; trimmed: stored trim {trim}, every word {RESET_WORD}; "
          "cal: calibrated words", flush=True)
    print(" j   raw trimmed    cal  model", flush=True)
    for j in range(MSB_COUNT):
        print(f"{j + 1:2d} {raw[j]:+.3f}  {trimmed[j]:+.3f} {calibrated[j]:+.3f} {model_dnl[j]:+.3f}", flush=True)
    print(f"trim_transistors = {trim}")
    print(f"trim_model = {own.trim}")
    print(f"w1_transistors = {w1}")
    print(f"w1_model = {own.words[1]}")
    print(f"trim_error_steps = {trim_error:.4f}")
    print(f"w1_error_steps = {w1_error:.4f}")
    print(f"integrator_drop_mv = {drop * 1e3:.3f}")
    print(f"integrator_expected_mv = {expected * 1e3:.3f}")
    print(f"integrator_pf = {farads * 1e12:.3f}")
    print(f"integrator_ratio = {drop / expected:.4f}")
    print(f"dnl_raw_lsb = {worst(raw).magnitude:.4f}")
    print(f"dnl_trimmed_lsb = {worst(trimmed).magnitude:.4f}")
    print(f"dnl_cal_lsb = {worst(calibrated).magnitude:.4f}")
    print(f"model_gap_lsb = {gap.max():.4f}")
    print(f"lsb_ua = {UNIT * 2e6:.4f}")


if __name__ == "__main__":
    command(main, "dnl")
