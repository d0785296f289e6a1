"""Operating-point bench tests"""

from pathlib import Path

import numpy as np
import pytest

import kuscal_bench
from kuscal_bench import (
    INPUTS,
    BenchError,
    OperatingPoints,
    cells_from_dc,
    comparison_loads,
    dc_states,
    input_levels,
    measured_trim_law,
    static_harness,
)
from model.cells import UNIT, nominal_cells
from model.transfer import transfer

FOLDER = Path("points")


def test_static_harness_keeps_the_circuit():
    print("operating points: the bridges and logic go, the 44 resistors and the chip stay")
    text = static_harness()
    cards = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    assert not [card for card in cards if card.upper().startswith("A")]
    assert not [line for line in text.splitlines() if "bridge" in line and not line.startswith("*")]
    assert len([card for card in cards if card.startswith("RB")]) == len(INPUTS) == 44
    assert len([card for card in cards if card.startswith("VS")]) == 44
    assert "XDUT" in cards


def test_input_levels():
    print("operating points: code 64 + 8 + 5, word 33, trim 17")
    levels = input_levels(64 + 8 + 5, 33, 17)
    assert set(levels) == set(INPUTS)
    on = sorted(name for name, level in levels.items() if level)
    assert on == sorted(["c0", "c15", "c22", "c24", "k0", "k5", "pre", "t0", "t4"])


def test_input_levels_full_scale_and_rounding():
    print("operating points: code 1023 has every cell but the dummy, rounding on")
    levels = input_levels(1023, 0, 0, rounding=True)
    assert all(levels[f"c{index}"] == 1 for index in range(25))
    assert levels["c25"] == 0 and levels["k6"] == 1
    assert not any(levels[f"k{bit}"] for bit in range(6))


def test_parse_points():
    print("operating points: labels and currents in the order asked for")
    text = "point a\ni(vloadp) = 1.5e-03\ni(vloadn) = 2.5e-04\npoint b\ni(vloadp) = 3e-05\ni(vloadn) = 1e-3\n"
    points = OperatingPoints.parse(text, ["a", "b"], False, FOLDER)
    assert points == {"a": (1.5e-3, 2.5e-4), "b": (3e-5, 1e-3)}


@pytest.mark.parametrize("text", [
    "point a\ni(vloadp) = 1.5e-03\n",
    "point a\ni(vloadn) = 1.5e-03\ni(vloadp) = 2.5e-04\n",
    "point a\ni(vloadp) = 1.5e-03\ni(vloadn) = nan\n",
    "point a\ni(vloadp) = 1.5e-03\nWarning: no convergence\ni(vloadn) = 2e-3\n",
    "",
])
def test_parse_fails_on_missing_or_garbled_points(text):
    print("operating points: a missing, swapped or garbled current fails")
    with pytest.raises(BenchError):
        OperatingPoints.parse(text, ["a"], False, FOLDER)


def synthetic_points(cells, trim, words=None, droop=0.0):
    """I_P and I_N of every DC state from model cells, with a common-mode droop."""
    words = words or [32] * 16
    total = cells.total(trim)
    points = {}
    for label, levels in dc_states(trim, trim_law=True):
        code_trim = sum(levels[f"t{bit}"] << bit for bit in range(5))
        word = sum(levels[f"k{bit}"] << bit for bit in range(6))
        code = (sum(levels[f"c{index}"] for index in range(15)) << 6
                | sum(levels[f"c{index}"] for index in range(15, 22)) << 3
                | sum(levels[f"c{22 + bit}"] << bit for bit in range(3)))
        local = list(words)
        local[code >> 6] = word if code >> 6 else 32
        if code >> 6 == 0 and word != 32:
            raise AssertionError("code 0..63 always carries w[0]")
        positive = (transfer(cells, code_trim, local)[code] + cells.total(code_trim)) / 2
        if levels["k6"]:
            positive += cells.rounding_at(code_trim)
        negative = cells.total(code_trim) - positive
        points[label] = (positive - droop * code, negative + droop * code)
    assert total > 0
    return points


def test_cells_from_operating_points():
    print("operating points: nominal cells come back from their own states; a droop of 1 nA a code")
    print("in both outputs takes 64 nA from an MSB cell, as it does from its transition")
    cells = nominal_cells()
    for droop in (0.0, 1e-9):
        points = synthetic_points(cells, 16, droop=droop)
        found = cells_from_dc(points, 16)
        assert found.msb / UNIT == pytest.approx((cells.msb - 64 * droop) / UNIT, abs=1e-6)
        assert found.caldac / UNIT == pytest.approx(cells.caldac / UNIT, abs=1e-6)
        assert found.rounding / UNIT == pytest.approx(cells.rounding / UNIT, abs=1e-6)


def test_trim_law_from_operating_points():
    print("operating points: the nominal law, relative to trim 16")
    cells = nominal_cells()
    law = measured_trim_law(synthetic_points(cells, 16))
    expected = cells.trim_law.table / cells.trim_law.table[16]
    assert law.table == pytest.approx(expected, rel=1e-9)


def test_trim_law_must_rise():
    print("operating points: a law that falls at one code fails")
    points = synthetic_points(nominal_cells(), 16)
    points["law9_63"] = points["law8_63"]
    points["law9_0"] = (points["law8_0"][0] + 1e-6, points["law8_0"][1] - 1e-6)
    with pytest.raises(BenchError):
        measured_trim_law(points)


def test_comparison_loads():
    print("operating points: IOUTP 0.17 V and IOUTN 0 V below VDD at each state's own currents")
    states = dc_states(16)
    conversion = {label: (1e-3, 0.5e-3) for label, _ in states}
    moved = comparison_loads(states, conversion)
    assert len(moved) == len(states) - 3
    for label, _, condition, (positive, negative) in moved:
        assert condition is None
        assert positive + 50 * 1e-3 == pytest.approx(kuscal_bench.COMPARISON_DROP)
        assert negative + 50 * 0.5e-3 == pytest.approx(0.0)
    assert not np.any([label.startswith("agree") for label, *_ in moved])
