"""Hold measurement tests"""

import numpy as np
import pytest

import hold_post

PERIOD = 10e-9
STEP = 10e-12
UNIT = 1.953e-6
LSB = 2 * UNIT
VDD = 1.8


def clock_at(time):
    """Rising edges at whole periods and falling edges 5 ns later, 100 ps each."""
    phase = np.mod(time, PERIOD)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - 5e-9) / 100e-12, 0, 1)
    return VDD * (rising - falling)


def write_run(folder, holds, errors, end_line=True, swap=False):
    """A run that holds each (label, code, cycles) in turn.

    The second cycle after each hold's latching edge carries its error in LSB,
    and every period carries the same clock kick.
    """
    registered = 30.062e-9
    log = ["start 0.066 reset 2"]
    latches, codes = [], []
    for label, code, cycles in holds:
        log.append(f"code {label} {code} {registered * 1e9:.3f} {cycles}")
        latches.append(registered - 0.062e-9 + 15.05e-9)
        codes.append(code)
        registered += cycles * PERIOD
    if end_line:
        log.append(f"end {registered * 1e9:.3f}")
    (folder / "sequence.log").write_text("\n".join(log) + "\n")

    stop = latches[-1] + (holds[-1][2] + 0.5) * PERIOD
    time = np.arange(0, stop, STEP)
    difference = np.full_like(time, -1023 * UNIT)
    for index, latch in enumerate(latches):
        difference[time >= latch] = (2 * codes[index] - 1023) * UNIT
        second = (time >= latch + PERIOD) & (time < latch + 2 * PERIOD)
        difference[second] += errors[index] * LSB
    phase = np.mod(time - 5.3e-9, PERIOD)
    difference += 40e-6 * np.exp(-phase / 0.2e-9)
    current_p, current_n = 1e-3 + difference / 2, 1e-3 - difference / 2
    if swap:
        current_p, current_n = current_n, current_p
    columns = [time, current_p, time, current_n, time, clock_at(time)]
    np.savetxt(folder / "hold_waves.txt", np.column_stack(columns))


HOLDS = [("start", 63, 16), ("up1", 64, 23), ("up8", 512, 23), ("down", 511, 23)]


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    hold_post.main()
    printed = capsys.readouterr().out
    print(printed)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_known_error(tmp_path, monkeypatch, capsys):
    print("hold: one transition with 0.1 LSB in its second cycle")
    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["hold_error_lsb"] == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("errors", [[0, 0.3, -0.05, 0.02], [0, 0.02, -0.05, 0.3], [0, -0.05, 0.02, -0.3]])
def test_worst_in_any_order(tmp_path, monkeypatch, capsys, errors):
    print(f"hold: errors {errors}")
    write_run(tmp_path, HOLDS, errors)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["hold_error_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_settled_run_reads_zero(tmp_path, monkeypatch, capsys):
    print("hold: a run without errors, where the clock kick must cancel")
    write_run(tmp_path, HOLDS, [0, 0, 0, 0])
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["hold_error_lsb"] < 1e-3


def test_lsb_from_the_run(tmp_path):
    print("hold: the LSB is the run's own code step")
    write_run(tmp_path, HOLDS, [0, 0, 0, 0.2])
    records = hold_post.read_log(tmp_path / "sequence.log")
    time, (current_p, current_n, clock) = hold_post.read_waves(tmp_path / "hold_waves.txt", 3)
    lsb, transitions = hold_post.hold_errors(records, time, current_p - current_n, clock)
    assert lsb == pytest.approx(LSB, rel=1e-3)
    assert [(start, end) for start, end, _ in transitions] == [(63, 64), (64, 512), (512, 511)]
    assert transitions[-1][2] == pytest.approx(0.2, abs=2e-3)


def expect_failure(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        hold_post.main()
    assert stop.value.code == 1


def test_swapped_outputs_fail(tmp_path, monkeypatch):
    print("hold: I_P and I_N swapped")
    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0], swap=True)
    expect_failure(tmp_path, monkeypatch)


def test_short_hold_fails(tmp_path, monkeypatch):
    print("hold: a transition held 21 cycles")
    write_run(tmp_path, [("start", 63, 16), ("up1", 64, 21), ("up8", 512, 23)], [0, 0, 0])
    expect_failure(tmp_path, monkeypatch)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    print("hold: missing waves, then missing log")
    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    (tmp_path / "hold_waves.txt").unlink()
    expect_failure(tmp_path, monkeypatch)
    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    (tmp_path / "sequence.log").unlink()
    expect_failure(tmp_path, monkeypatch)


def test_garbled_inputs_fail(tmp_path, monkeypatch):
    print("hold: garbled log line, unfinished log, garbled waves, truncated run")
    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    log = tmp_path / "sequence.log"
    log.write_text(log.read_text().replace(" 64 ", " sixty-four "))
    expect_failure(tmp_path, monkeypatch)

    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0], end_line=False)
    expect_failure(tmp_path, monkeypatch)

    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    waves = tmp_path / "hold_waves.txt"
    lines = waves.read_text().splitlines()
    lines[5] = "0.0 nan 0.0"
    waves.write_text("\n".join(lines) + "\n")
    expect_failure(tmp_path, monkeypatch)

    write_run(tmp_path, HOLDS, [0, 0.1, 0, 0])
    waves.write_text("\n".join(waves.read_text().splitlines()[:80000]) + "\n")
    expect_failure(tmp_path, monkeypatch)
