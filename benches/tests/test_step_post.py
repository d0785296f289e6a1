"""Step settling measurement tests"""

import numpy as np
import pytest

import step_post

PERIOD = 10e-9
STEP = 10e-12
VDD = 1.62
REGISTERED = 70.062e-9
LATCH = 85.05e-9
SWING = -0.2
BAND = 0.5 * abs(SWING) / 1023


def clock_at(time):
    phase = np.mod(time, PERIOD)
    return VDD * (np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 5e-9) / 100e-12, 0, 1))


def write_run(folder, tau=0.5e-9, tail=0.0, tail_tau=100e-9, periods=106, log=True, kicks=(3e-3, 3e-3)):
    """A step at the latching edge with an exponential edge and an optional slow tail.

    Every period carries the same clock kick, which the measurement must cancel.
    """
    time = np.arange(0, LATCH + periods * PERIOD, STEP)
    after = np.clip(time - LATCH, 0, None)
    out = np.where(time >= LATCH, SWING * (1 - np.exp(-after / tau)) + tail * BAND * np.exp(-after / tail_tau), 0)
    kick = np.where(time < LATCH - 0.2e-9, kicks[0], kicks[1])
    out += kick * np.exp(-((np.mod(time - 5.05e-9, PERIOD) - 0.5e-9) / 0.1e-9) ** 2)
    np.savetxt(folder / "step_waves.txt", np.column_stack([time, out, time, clock_at(time)]))
    if log:
        lines = ["start 0.066 reset 2", "start 20.062 code 0 4 low", "code low 0 30.062 4",
                 "start 60.062 code 1023 108 high", f"code high 1023 {REGISTERED * 1e9:.3f} 108",
                 "end 1140.062"]
        (folder / "sequence.log").write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    step_post.main()
    printed = capsys.readouterr().out
    print(printed)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_exponential_step(tmp_path, monkeypatch, capsys):
    print("step: 0.5 ns time constant settles to 0.5 LSB in 0.5 ns x ln(2046)")
    write_run(tmp_path)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["settle_ns"] == pytest.approx(0.5 * np.log(2046), abs=0.02)


def test_feedthrough(tmp_path, monkeypatch, capsys):
    print("step: a 3 mV kick every period is 3 mV peak to peak, 15.3 LSB of a 0.2 V step")
    write_run(tmp_path)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["feedthrough_uv"] == pytest.approx(3000, rel=0.01)
    assert figures["feedthrough_lsb"] == pytest.approx(3e-3 / (2 * BAND), rel=0.01)


def test_feedthrough_takes_the_larger_period(tmp_path, monkeypatch, capsys):
    print("step: kicks of 1 and 4 mV before and after the step, in both orders")
    for kicks in ((1e-3, 4e-3), (4e-3, 1e-3)):
        write_run(tmp_path, kicks=kicks)
        figures = run(tmp_path, monkeypatch, capsys)
        assert figures["feedthrough_uv"] == pytest.approx(4000, rel=0.01)


def test_latching_edge(tmp_path):
    print("step: the edge is the falling one a period after the code is registered")
    write_run(tmp_path)
    time, out, clock = step_post.read_step_waves(tmp_path / "step_waves.txt")
    step, band, latch, _ = step_post.settling(time, out, clock, REGISTERED)
    assert latch == pytest.approx(LATCH, abs=5e-12)
    assert band == pytest.approx(BAND, rel=1e-3)
    assert step == pytest.approx(SWING, rel=1e-3)


def test_slow_tail_against_the_value_1us_later(tmp_path, monkeypatch, capsys):
    print("step: a tail of 1.5 band with 100 ns time constant leaves the band at 100 ns x ln(1.5)")
    write_run(tmp_path, tail=1.5)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(1.5), abs=0.05)


def test_faster_and_slower_steps(tmp_path, monkeypatch, capsys):
    print("step: 0.3 ns and 0.8 ns time constants")
    for tau in (0.3e-9, 0.8e-9):
        write_run(tmp_path, tau=tau)
        figures = run(tmp_path, monkeypatch, capsys)
        assert figures["settle_ns"] == pytest.approx(tau * 1e9 * np.log(2046), abs=0.02)


def expect_failure(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        step_post.main()
    assert stop.value.code == 1


def test_tail_beyond_the_window_fails(tmp_path, monkeypatch):
    print("step: a tail still outside the band at the end of the window")
    write_run(tmp_path, tail=3, tail_tau=1e-6)
    expect_failure(tmp_path, monkeypatch)


def test_short_run_fails(tmp_path, monkeypatch):
    print("step: a run that ends 50 periods after the step")
    write_run(tmp_path, periods=50)
    expect_failure(tmp_path, monkeypatch)


def test_missing_inputs_fail(tmp_path, monkeypatch):
    print("step: no waves, then no log, then a log without the high code")
    expect_failure(tmp_path, monkeypatch)
    write_run(tmp_path, log=False)
    expect_failure(tmp_path, monkeypatch)
    (tmp_path / "sequence.log").write_text("start 0.066 reset 2\ncode low 0 30.062 4\nend 60.0\n")
    expect_failure(tmp_path, monkeypatch)


def test_garbled_inputs_fail(tmp_path, monkeypatch):
    print("step: garbled log time, then a garbled waves file")
    write_run(tmp_path)
    log = tmp_path / "sequence.log"
    log.write_text(log.read_text().replace("70.062", "seventy"))
    expect_failure(tmp_path, monkeypatch)

    write_run(tmp_path)
    waves = tmp_path / "step_waves.txt"
    lines = waves.read_text().splitlines()
    lines[10] = "1e-10 0.1"
    waves.write_text("\n".join(lines) + "\n")
    expect_failure(tmp_path, monkeypatch)
