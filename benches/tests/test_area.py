"""Area table tests"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))

import area  # noqa: E402


def test_footprint_of_one_transistor():
    print("area: 2 fingers of 4 x 1 um take (4 + 0.5) x (2 x 1.55 + 0.55) um")
    gate, mim, drawn = area.footprint("sky130_fd_pr__nfet_01v8", {"w": 8, "l": 1, "nf": 2})
    assert gate == pytest.approx(8.0)
    assert mim == 0
    assert drawn == pytest.approx(4.5 * 3.65)


def test_footprint_of_mim_counts_every_copy():
    print("area: 36 MIM copies of 30 x 30 um are 32,400 um^2")
    assert area.footprint("sky130_fd_pr__cap_mim_m3_1", {"w": 30, "l": 30, "m": 36})[1] == pytest.approx(32400)


def test_parameters_through_subcircuits(tmp_path):
    print("area: an inverter of wn = 2 inside a block takes its instance's width")
    text = """* test
.subckt inv in out vdd vss wn=0.5
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn}
.ends inv
.subckt block a b vdd vss
x1 a b vdd vss inv wn=2
x2 b a vdd vss inv
.ends
"""
    path = tmp_path / "block.spice"
    path.write_text(text)
    widths = sorted(values["w"] for _, values in area.devices(path, "block"))
    assert widths == [0.5, 2.0]


def test_core_area_must_be_in_the_report(tmp_path):
    print("area: a report without the core's area figure fails")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"kuscal_array.area_um2": 6332.7}}))
    assert area.core_area(report) == pytest.approx(6332.7)
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(area.AreaError):
        area.core_area(report)
