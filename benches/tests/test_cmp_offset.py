"""Comparator offset walk"""

import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "cmp" / "kuscal_cmp_offset.spice"
INCLUDE = ".include ../../spice/kuscal_cmp.spice"

# Ideal stand-in with the block's ports and probed nodes. CMP follows the
# input at once, while the deck reads it 4 ns after STB, which shifts the
# reading down by up to 0.08 mV on top of the 0.1 mV quantization.
STAND_IN = """
.param vdd=1.8
.model closed sw vt=0.9 vh=0.01 ron=10 roff=1e12
.subckt kuscal_cmp calbus sela selb pre stb en cmp vdd vss
cinta inta vss 65p
cintb intb vss 65p
sa calbus inta sela vss closed
sb calbus intb selb vss closed
spa vdd inta pre vss closed
spb vdd intb pre vss closed
bidle idle vss v = v(vdd) - max(v(sela), v(selb))
srest vdd calbus idle vss closed
bdecide cmp vss v = {decide}
rq q vss 1k
rqn qn vss 1k
.ends kuscal_cmp
"""

DECIDE = "v(vdd)*(0.5 - 0.5*tanh((v(inta) - v(intb) - {offset}m)/1u))"
CHATTER = "v(vdd)*(0.5 + 0.5*sin(2*pi*time/60n))"
TOLERANCE_MV = 0.25


def walk(folder, offset_mv, decide=DECIDE):
    text = DECK.read_text()
    assert INCLUDE in text, f"{DECK.name} no longer includes the block as expected"
    deck = folder / "offset.spice"
    deck.write_text(text.replace(INCLUDE, STAND_IN.format(offset=offset_mv, decide=decide.format(offset=offset_mv))))
    print(f"running the offset walk with {offset_mv:+} mV planted")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(offset_\w+) = (\S+)\s*$", done.stdout))
    assert "offset_mv" in figures, done.stdout[-2000:]
    return float(figures["offset_mv"]), float(figures["offset_flips"])


# Known offsets of both signs

@pytest.mark.parametrize("planted", [1.0, -1.5])
def test_offset_found(tmp_path, planted):
    measured, flips = walk(tmp_path, planted)
    print(f"planted {planted:+} mV, measured {measured:+.3f} mV")
    assert flips == 1
    assert abs(measured - planted) < TOLERANCE_MV


# Offsets beyond the walk

@pytest.mark.parametrize("planted", [6.0, -6.0])
def test_offset_outside_walk_has_no_value(tmp_path, planted):
    measured, flips = walk(tmp_path, planted)
    print(f"planted {planted:+} mV, read {measured} with {flips:g} flips")
    assert flips == 0
    assert math.isnan(measured)


# A latch that chatters

def test_chatter_has_no_value(tmp_path):
    measured, flips = walk(tmp_path, 0.0, CHATTER)
    print(f"chattering latch read {measured} with {flips:g} flips")
    assert flips > 1
    assert math.isnan(measured)
