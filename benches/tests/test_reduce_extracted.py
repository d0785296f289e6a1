"""Extracted core reduction tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

from reduce_extracted import ReduceError, merge_capacitors, merge_devices, read_extraction  # noqa: E402

EXTRACTION = """* NGSPICE file created from cell.ext
.subckt cell B A VSS
X0 s0 G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=1
X1 VSS G s0 VSS sky130_fd_pr__nfet_01v8 ad=3 pd=5 as=1 ps=4
+ w=8 l=1
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=1
X3 A G s0 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15
C0 A B 0.1f
C1 B A 0.2f
C2 A VSS 0
C3 A A 1f
.ends
"""


def test_parallel_fingers_join_with_their_junctions_on_their_nets():
    _, devices, _ = read_extraction(EXTRACTION, "cell")
    merged = merge_devices(devices)
    assert len(merged) == 2
    source = next(device for device in merged if device["l"] == 1)
    assert source["nets"] == ["s0", "G", "VSS", "VSS"]
    assert (source["w"], source["nf"]) == (16, 2)
    assert (source["ad"], source["pd"], source["as"], source["ps"]) == (2, 8, 5, 11)


def test_capacitors_join_by_pair():
    _, _, capacitors = read_extraction(EXTRACTION, "cell")
    joined = merge_capacitors(capacitors)
    assert list(joined) == [("A", "B")]
    assert joined[("A", "B")] == pytest.approx(0.3e-15)


@pytest.mark.parametrize("text", [EXTRACTION.replace("w=8 l=1\n", "w=8x l=1\n", 1),
                                  EXTRACTION.replace(".subckt cell", ".subckt other"),
                                  EXTRACTION.replace("X3 A G s0 VSS", "R3 A G"),
                                  "+ w=1\n"])
def test_garbled_extraction_fails(text):
    with pytest.raises(ReduceError):
        read_extraction(text, "cell")
