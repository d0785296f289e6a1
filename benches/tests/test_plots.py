"""Datasheet plot reader tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))

import plots  # noqa: E402
from model.measure import sfdr_dbc  # noqa: E402

RAW = np.round(np.linspace(-0.9, 1.1, 15), 3)
TRIMMED = np.round(np.linspace(0.6, -0.7, 15), 3)
CAL = np.round(np.linspace(0.2, -0.25, 15), 3)
MODEL = CAL + 0.004

PERIOD = 10e-9
REGISTERED = 70.062e-9
LATCH = 85.05e-9
SWING = -0.2


def write_dnl_log(folder, rows=None, raw_figure=None):
    """A dnl command log with progress lines around its table."""
    folder.mkdir(parents=True, exist_ok=True)
    table = [f"{j:2d} {raw:+.3f}  {trimmed:+.3f} {cal:+.3f} {model:+.3f}"
             for j, raw, trimmed, cal, model in zip(range(1, 16), RAW, TRIMMED, CAL, MODEL)]
    lines = ["cal: 1010 cycles at tt", "transistors: trim 15, w[1] 33, cal_clip 0",
             "raw: reset trim 16, every word 32; trimmed: stored trim 15, every word 32; cal: calibrated words",
             " j   raw trimmed    cal  model"]
    lines += table if rows is None else rows(table)
    lines += ["trim_transistors = 15", f"dnl_raw_lsb = {raw_figure or np.abs(RAW).max():.4f}",
              f"dnl_trimmed_lsb = {np.abs(TRIMMED).max():.4f}", f"dnl_cal_lsb = {np.abs(CAL).max():.4f}",
              "model_gap_lsb = 0.0040"]
    path = folder / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_dies(folder, count=500, edit=None):
    """A die file as the model bench writes it, dies numbered from 0."""
    folder.mkdir(parents=True, exist_ok=True)
    die = np.arange(count)
    columns = np.column_stack([die, 1 + die / 1000, 0.1 + die / 2000, 0.05 + die / 4000, die % 100 == 99])
    path = folder / "model_dies.txt"
    np.savetxt(path, columns, fmt=["%d", "%.5f", "%.5f", "%.5f", "%d"],
               header="die inl_raw_lsb inl_cal_lsb dnl_cal_lsb clip, model at tt, seed 1")
    if edit:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + edit(lines[1:])) + "\n")
    return path


def tone(third_dbc=-60.0):
    phase = 2 * np.pi * 13 * np.arange(128) / 128
    return 1e-3 * (np.sin(phase) + 10 ** (third_dbc / 20) * np.sin(3 * phase))


def write_step(folder, tau=0.5e-9):
    """A step at the latching edge, held 106 periods, with a clock kick every period."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, LATCH + 106 * PERIOD, 10e-12)
    phase = np.mod(time, PERIOD)
    clock = 1.8 * (np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 5e-9) / 100e-12, 0, 1))
    out = np.where(time >= LATCH, SWING * (1 - np.exp(-np.clip(time - LATCH, 0, None) / tau)), 0)
    out += 3e-3 * np.exp(-((np.mod(time - 5.05e-9, PERIOD) - 0.5e-9) / 0.1e-9) ** 2)
    np.savetxt(folder / "step_waves.txt", np.column_stack([time, out, time, clock]))
    log = ["start 0.066 reset 2", "code low 0 30.062 4", f"code high 1023 {REGISTERED * 1e9:.3f} 108", "end 1140.0"]
    (folder / "sequence.log").write_text("\n".join(log) + "\n")


def test_dnl_log(tmp_path):
    print("plots: a dnl log is read to its table and worst figures")
    table = plots.read_dnl_log(write_dnl_log(tmp_path))
    assert table["raw"] == pytest.approx(RAW)
    assert table["trimmed"] == pytest.approx(TRIMMED)
    assert table["cal"] == pytest.approx(CAL)
    assert table["model"] == pytest.approx(MODEL)
    assert table["dnl_raw_lsb"] == pytest.approx(1.1)
    assert table["dnl_trimmed_lsb"] == pytest.approx(0.7)
    assert table["dnl_cal_lsb"] == pytest.approx(0.25)


@pytest.mark.parametrize("case, rows, raw_figure", [
    ("short table", lambda table: table[:14], None),
    ("garbled value", lambda table: table[:4] + [" 5 +0.1x3  +0.400 +0.020 +0.021"] + table[5:], None),
    ("a missing column", lambda table: table[:4] + [" 5 +0.103 +0.020 +0.021"] + table[5:], None),
    ("transition out of order", lambda table: table[1:2] + table[:1] + table[2:], None),
    ("no table", lambda table: [], None),
    ("worst raw figure off the table", None, 1.25),
])
def test_dnl_log_garbled(tmp_path, case, rows, raw_figure):
    print(f"plots: a dnl log with {case} fails")
    path = write_dnl_log(tmp_path, rows, raw_figure)
    if case == "no table":
        path.write_text("cal: 1010 cycles at tt\ndnl: error: a search took 431 cycles, not 432\n")
    with pytest.raises(plots.PlotError):
        plots.read_dnl_log(path)


def test_model_dies(tmp_path):
    print("plots: a die file is read to its columns")
    dies = plots.read_model_dies(write_dies(tmp_path))
    assert dies["die"][[0, -1]].tolist() == [0, 499]
    assert dies["inl_raw"][10] == pytest.approx(1.01)
    assert dies["inl_cal"][-1] == pytest.approx(0.3495)
    assert dies["dnl_cal"][200] == pytest.approx(0.1)
    assert dies["clip"].sum() == 5 and dies["clip"][99]


@pytest.mark.parametrize("case, count, edit", [
    ("499 dies", 499, None),
    ("a missing column", 500, lambda rows: rows[:7] + ["7 1.00700 0.10350 0.05175"] + rows[8:]),
    ("a clip of 2", 500, lambda rows: rows[:-1] + ["499 1.49900 0.34950 0.17475 2"]),
    ("a repeated die", 500, lambda rows: rows[:1] + [rows[0]] + rows[2:]),
    ("text in a figure", 500, lambda rows: ["0 1.00000 n/a 0.05000 0"] + rows[1:]),
])
def test_model_dies_garbled(tmp_path, case, count, edit):
    print(f"plots: a die file with {case} fails")
    with pytest.raises(plots.PlotError):
        plots.read_model_dies(write_dies(tmp_path, count, edit))


def test_tone_record(tmp_path):
    print("plots: a tone record gives the bench's SFDR and the third harmonic as its largest spur")
    path = tmp_path / "tone_record.txt"
    np.savetxt(path, tone(), header="I_P - I_N in A, period means of a 128-sample tone at bin 13, tt")
    record = plots.read_tone_record(path)
    dbc, sfdr, spur_bin = plots.tone_spectrum(record)
    assert spur_bin == 39
    assert sfdr == pytest.approx(60, abs=1e-6)
    assert sfdr == pytest.approx(sfdr_dbc(record, 13))
    assert dbc[13] == 0 and dbc[39] == pytest.approx(-60)


@pytest.mark.parametrize("case", ["missing", "127 values", "two columns", "text"])
def test_tone_record_garbled(tmp_path, case):
    print(f"plots: a tone record that is {case} fails")
    path = tmp_path / "tone_record.txt"
    if case == "127 values":
        np.savetxt(path, tone()[:127], header="tone")
    elif case == "two columns":
        np.savetxt(path, tone().reshape(64, 2), header="tone")
    elif case == "text":
        path.write_text("# tone\n" + "\n".join(["1e-3"] * 64 + ["nan-ish"] + ["1e-3"] * 63) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_tone_record(path)


def test_step(tmp_path):
    print("plots: step waves are cut about the latching edge with the bench's band and settling time")
    write_step(tmp_path)
    step = plots.read_step(tmp_path)
    assert step["settle"] == pytest.approx(0.5e-9 * np.log(2046), abs=0.02e-9)
    assert step["band"] == pytest.approx(0.5 * abs(SWING) / 1023, rel=1e-3)
    assert step["final"] - step["initial"] == pytest.approx(SWING, rel=1e-3)
    assert step["time"][0] == pytest.approx(-plots.STEP_BEFORE, abs=20e-12)
    assert step["time"][-1] == pytest.approx(plots.STEP_AFTER, abs=20e-12)


def test_step_missing_log(tmp_path):
    print("plots: step waves without their sequence log fail")
    write_step(tmp_path)
    (tmp_path / "sequence.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.read_step(tmp_path)


def test_run_with_a_missing_file_writes_nothing(tmp_path, capsys):
    print("plots: a run whose second dnl run has no log stops before drawing")
    run, out = tmp_path / "run", tmp_path / "out"
    out.mkdir()
    write_dnl_log(run / "spec" / "dnl" / "tt_sample_1")
    (run / "spec" / "dnl" / "tt_sample_2").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "kuscal_array.schematic.spice").write_text("* array\n")
    assert plots.main([str(run), "test run", "--out", str(out), "dnl_msb"]) == 1
    assert "tt_sample_2/command.log is missing" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_bad_arguments_fail(tmp_path, capsys):
    print("plots: an empty label and a folder without spec/ fail")
    (tmp_path / "spec").mkdir()
    assert plots.main([str(tmp_path), " ", "--out", str(tmp_path)]) == 1
    assert plots.main([str(tmp_path / "nowhere"), "test run", "--out", str(tmp_path)]) == 1
    assert "label is empty" in capsys.readouterr().err


def test_folder_names():
    print("plots: run folder names as text")
    assert plots.describe("ss_cold_sample_2") == "ss_cold, sample 2"
    assert plots.describe("tt_temp_-40") == "tt, -40 C"
    assert plots.describe("ff_hot_vdd_1.62_sample_1") == "ff_hot, 1.62 V, sample 1"
