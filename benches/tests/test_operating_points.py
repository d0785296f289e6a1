"""Operating-point bench tests"""

from pathlib import Path

import numpy as np
import pytest

import kuscal_bench
from kuscal_bench import (
    INPUTS,
    BenchError,
    OperatingPoints,
    StateSweep,
    cells_from_dc,
    comparison_loads,
    dc_states,
    driven_nodes,
    input_levels,
    measured_trim_law,
    read_nodes,
    static_harness,
    static_sources,
    transition_states,
    transitions,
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
    assert "XDUT" in cards and "VDDA" in cards


def test_static_sources_drive_the_latches_and_loads():
    print("operating points: 44 swept sources into the latch resistors, one in series with each load")
    sources = static_sources()
    assert len(sources) == 46
    assert all(sources[f"BS{name}"] == (f"{name}_a", "0") for name in INPUTS)
    lines = static_harness().splitlines()
    for load, node in (("VLOADP", "loadp"), ("VLOADN", "loadn")):
        assert f"{load} vdda {node}_drop 0" in lines
        assert sources[f"B{load[1:]}"] == (f"{node}_drop", node)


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


def table_values(lines, name, count):
    """A swept source's value at every index, from its pwl table."""
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    text = " ".join(line.lstrip("+") for line in lines[start + 1:]).split(")")[0]
    numbers = [float(word) for word in text.replace(",", " ").split()]
    return np.interp(np.arange(count), numbers[0::2], numbers[1::2])


def small_sweep():
    sweep = StateSweep({"BSA": ("a_a", "0"), "BLOAD": ("load_drop", "load")})
    for level, load in ((1, 0), (1, 0), (0, 0), (0, 0.17), (1, 0.17)):
        sweep.add({"BSA": f"{1.8 * level:.4f}", "BLOAD": f"{load:.6f}"})
    sweep.close(["option temp=27"])
    sweep.add({"BSA": "1.6200", "BLOAD": "0.000000"})
    sweep.close(["option temp=-40"])
    return sweep


def test_sweep_tables_hold_every_state():
    print("operating points: each source's table gives its value at every state index")
    sweep = small_sweep()
    lines = sweep.cards()
    assert lines[0] == "VSTATE state 0 0"
    assert table_values(lines, "BSA", 6) == pytest.approx([1.8, 1.8, 0, 0, 1.8, 1.62])
    assert table_values(lines, "BLOAD", 6) == pytest.approx([0, 0, 0, 0.17, 0.17, 0])
    assert sweep.sweeps == [(0, 4, ["option temp=27"]), (5, 5, ["option temp=-40"])]


def test_sweep_states_must_be_whole():
    print("operating points: a state without every source, or an empty sweep, is refused")
    sweep = StateSweep({"BSA": ("a_a", "0"), "BSB": ("b_a", "0")})
    with pytest.raises(ValueError):
        sweep.add({"BSA": "0.0000"})
    with pytest.raises(ValueError):
        sweep.close()


def test_one_state_has_a_table():
    print("operating points: a table of one state still has two points")
    sweep = StateSweep({"BSA": ("a_a", "0")})
    sweep.add({"BSA": "1.8000"})
    lines = sweep.cards()
    assert lines[1:] == ["BSA a_a 0 V=pwl(v(state),", "+ 0, 1.8000, 1, 1.8000)"]


def test_sweep_output_is_read_by_index():
    print("operating points: a sweep's rows from its first index, in the order of the vectors")
    text = ("v-sweep i(vloadp) i(vloadn)\n"
            " 5.000000000000e+00  1.5e-03  2.5e-04\n"
            " 6.000000000000e+00  3e-05  1e-3\n")
    values = StateSweep.read(text, ["i(vloadp)", "i(vloadn)"], 5, 6, FOLDER)
    assert values.tolist() == [[1.5e-3, 2.5e-4], [3e-5, 1e-3]]
    points = OperatingPoints.label(values, ["a", "b"], FOLDER)
    assert points == {"a": (1.5e-3, 2.5e-4), "b": (3e-5, 1e-3)}


@pytest.mark.parametrize("text", [
    "v-sweep i(vloadp) i(vloadn)\n0 1.5e-03 2e-3\n",
    "v-sweep i(vloadp) i(vloadn)\n0 1.5e-03 2e-3\n2 1e-3 2e-3\n",
    "v-sweep i(vloadn) i(vloadp)\n0 1.5e-03 2e-3\n1 1e-3 2e-3\n",
    "v-sweep i(vloadp) i(vloadn)\n0 1.5e-03 2e-3\n1 1e-3 nan\n",
    "v-sweep i(vloadp) i(vloadn)\n0 1.5e-03 2e-3\nWarning: no convergence\n1 1e-3 2e-3\n",
    "v-sweep i(vloadp) i(vloadn)\n0 1.5e-03 2e-3\n1 1e-3\n",
    "0 1.5e-03 2e-3\n1 1e-3 2e-3\n",
    "",
])
def test_read_fails_on_missing_or_garbled_points(text):
    print("operating points: a missing, swapped or garbled point fails")
    with pytest.raises(BenchError):
        StateSweep.read(text, ["i(vloadp)", "i(vloadn)"], 0, 1, FOLDER)


def test_labels_must_be_unique():
    print("operating points: two states of one label fail")
    with pytest.raises(BenchError):
        OperatingPoints.label(np.zeros((2, 2)), ["a", "a"], FOLDER)


def test_nodesets_leave_out_driven_and_device_nodes():
    print("operating points: no nodeset on a source's node, a device's own node or a branch current")
    cards = ["VDDA vdda 0 1.8", "BSA a_a 0 V=pwl(v(state),", "+ 0, 1.8, 1, 0)", "RA a_a a 1k",
             ".subckt inner x y", "VIN x y 0", ".ends"]
    assert driven_nodes(cards) == {"0", "vdda", "a_a"}
    text = "a = 1.2e+00\nvdda = 1.8e+00\nm.xdut.m1#body = 1e-12\ni(vdda) = -1e-3\nvdda#branch = -1e-3\n"
    assert read_nodes(text, FOLDER) == {"a": "1.2e+00", "vdda": "1.8e+00"}
    with pytest.raises(BenchError):
        read_nodes("", FOLDER)


def decoded(levels):
    """Code, CALDAC word and trim code that a state's latch levels carry."""
    code = (sum(levels[f"c{index}"] for index in range(15)) << 6
            | sum(levels[f"c{index}"] for index in range(15, 22)) << 3
            | sum(levels[f"c{22 + bit}"] << bit for bit in range(3)))
    word = sum(levels[f"k{bit}"] << bit for bit in range(6))
    return code, word, sum(levels[f"t{bit}"] << bit for bit in range(5))


def synthetic_points(cells, trim, words=None, droop=0.0):
    """I_P and I_N of every DC state from model cells, with a common-mode droop."""
    words = words or [32] * 16
    total = cells.total(trim)
    points = {}
    for label, levels in dc_states(trim, trim_law=True):
        code, word, code_trim = decoded(levels)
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


def test_transition_states():
    print("operating points: both sides of every MSB transition carry the word of their own MSB code")
    words = list(range(10, 26))
    states = transition_states("reset", None, 16, words)
    assert len(states) == 32
    levels = {label: values for label, values, condition, loads in states}
    assert all(condition is None and loads is None for _, _, condition, loads in states)

    def state(label):
        return decoded(levels[f"reset_{label}"])

    assert state("0") == (0, 10, 16) and state("1023") == (1023, 25, 16)
    for j in range(1, 16):
        assert state(f"below{j}") == (64 * j - 1, words[j - 1], 16)
        assert state(f"at{j}") == (64 * j, words[j], 16)


def ramp_points(errors, total=2e-3):
    """I_P and I_N at the transition states of a ramp with a step error at each MSB transition."""
    unit = total / 1024
    jumps = np.concatenate([[0.0], np.cumsum(errors)])
    points = {}
    for label, levels, _, _ in transition_states("t", None, 16, [32] * 16):
        code = decoded(levels)[0]
        positive = unit * (code + jumps[code >> 6])
        points[label] = (positive, total - positive)
    return points


@pytest.mark.parametrize("errors", [
    [0.3, -0.5, 0.2] + [0.0] * 12,
    [0.0] * 12 + [-0.2, 0.5, -0.3],
])
def test_transitions_give_planted_step_errors(errors):
    print(f"operating points: step errors {errors[:3]} ... {errors[-3:]} LSB come back from I_P - I_N")
    dnl = transitions(ramp_points(errors), "t")
    assert dnl == pytest.approx(errors, abs=1e-12)


def test_transitions_take_the_lsb_from_the_endpoints():
    print("operating points: one step of 2 I_u at j = 8 on half the full scale; the endpoints hold 1024 I_u,")
    print("so the LSB is 1024/1023 I_u and every other transition reads -1/1024")
    errors = [0.0] * 15
    errors[7] = 1.0
    dnl = transitions(ramp_points(errors, total=1e-3), "t")
    assert dnl[7] == pytest.approx(1022 / 1024, rel=1e-9)
    assert np.delete(dnl, 7) == pytest.approx(-1 / 1024, rel=1e-9)


def test_transitions_need_every_state():
    print("operating points: a missing transition state fails")
    points = ramp_points([0.0] * 15)
    del points["t_at7"]
    with pytest.raises(KeyError):
        transitions(points, "t")
