"""Transistor runs of the whole DAC"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.cells import (  # noqa: E402
    CALDAC_WEIGHTS,
    MSB_COUNT,
    TRIM_TOP,
    UNIT,
    Cells,
    TrimLaw,
)
from model.measure import msb_dnl  # noqa: E402
from model.transfer import msb_transition_codes  # noqa: E402

PERIOD = 10e-9
COSIM_IMAGE = ROOT / "build" / "cosim" / "kuscal_cosim.vvp"
HARNESS = ROOT / "benches" / "harness.spice"

# Latch inputs that the logic drives, in the top's port order
INPUTS = ([f"c{index}" for index in range(26)] + [f"k{index}" for index in range(7)]
          + ["cal", "sela", "selb", "pre", "stb", "en"] + [f"t{index}" for index in range(5)])
RESET_TRIM = 16
RESET_WORD = 32

# Drain of a cell at the integrators' mean during a comparison
COMPARISON_DROP = 0.17
LOAD_OHMS = 50

# Comparator at the limits of its own rows: offset at 3 sigma, noise rms
COMPARATOR_OFFSET = 2e-3
COMPARATOR_NOISE = 200e-6
NOMINAL_SEED = 1
WINDOW_CYCLES = 15

# Tolerances of every run; with reltol 3e-3 the held-code currents moved by up
# to 0.46 uA, with 1e-3 they lie within 0.3 nA of a 1e-4 run
TOLERANCE = "reltol=1e-3 abstol=1e-11 vntol=1e-6"

# Cycles at the start of a run for the bias to settle from its operating point,
# and after a trim change for VBL
SETTLE = ["reset 2", "idle 20"]
TRIM_SETTLE = 16


class BenchError(RuntimeError):
    pass


def command(main, name):
    """Run a bench's main, and turn its errors into one line and exit 1."""
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


class Runs:
    """Decks of one command bench: one circuit, one seed, other command files."""

    def __init__(self):
        self.folder = Path(setting("SIGNOFF_DIR"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.corner = setting("SIGNOFF_CORNER")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.temp = float(setting("SIGNOFF_TEMP"))
        if not COSIM_IMAGE.exists():
            raise BenchError(f"{COSIM_IMAGE} is missing; run make build first")

    def deck(self, name, stop, saves):
        """The same deck for every run, but for its analysis and saved vectors."""
        lines = [
            f"* kuscal {name} run",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT / "spice" / "kuscal.spice"}"',
            f'.include "{ROOT / "benches" / "harness.spice"}"',
            '.model logic d_cosim simulation="ivlng" delay=1n sim_args=["./kuscal_cosim.vvp"]',
            ".control",
            f"option {TOLERANCE}",
            "set num_threads=1",
            "save " + " ".join(saves),
            f"tran 50p {stop:.4g} 0 1n",
            "rusage totiter traniter trantime",
            "wrdata waves.txt " + " ".join(saves),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, name, sequence, saves):
        """Run one deck in its own folder and return its log and waveforms."""
        cycles = cycles_of(sequence) + 6
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in ("waves.txt", "kuscal_seq.log"):
            (folder / old).unlink(missing_ok=True)
        (folder / "kuscal.seq").write_text("\n".join(sequence) + "\n")
        shutil.copyfile(COSIM_IMAGE, folder / "kuscal_cosim.vvp")
        (folder / "deck.sp").write_text(self.deck(name, cycles * PERIOD, saves))

        print(f"{name}: {cycles} cycles at {self.corner}", flush=True)
        text = run_ngspice(folder, name, "waves.txt")
        seconds = re.search(r"(?i)transient analysis time\s*=\s*([\d.]+)", text)
        if seconds:
            print(f"{name}: transient took {float(seconds[1]):.0f} s", flush=True)
        return Sequence(folder / "kuscal_seq.log"), Waves(folder / "waves.txt", saves)


def run_ngspice(folder, name, output=None):
    """Run folder/deck.sp in batch mode; any error, or a missing output file, fails the run.

    Standard error goes to a file of its own and follows standard output in
    the returned text, because ngspice writes its convergence notes there in
    the middle of printed lines.
    """
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=notes, stdin=subprocess.DEVNULL)
    text = (folder / "ngspice.log").read_text(errors="replace")
    text += "\n" + (folder / "ngspice.err").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"(?i)\berror\b|aborted|timestep too small|singular", line)]
    if done.returncode != 0 or errors or (output and not (folder / output).exists()):
        detail = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"{name} run failed: {detail}; see {folder / 'ngspice.log'} and ngspice.err")
    return text


# Static states as DC sweeps
class StateSweep:
    """Static states solved as DC sweeps of a state index.

    Every source that a state sets is a B-source whose value is a table of
    the index on VSTATE, and a sweep steps that index by 1 over a run of
    states. Each point after a sweep's first starts Newton from the point
    before, where a separate op would start from scratch and need gmin
    stepping.

    In ngspice-45 a sweep whose first point needed gmin stepping fails
    Newton at every later point and steps gmin again. The first state of
    every sweep is therefore solved by op in a run of its own, and each
    sweep runs in a deck of its own with nodesets at that solution, so that
    its first point converges by Newton alone.
    """

    SWEPT = "VSTATE"
    START = "start{}.txt"
    OUTPUT = "points.txt"

    # Sweeps converge at reltol 1e-4, because at 1e-3 a point reached from
    # its neighbour stopped up to 1.3 nA from the op of the same state. The
    # tighter test cost no time on the caldac bench.
    REFINE = "option reltol=1e-4"

    def __init__(self, sources):
        self.sources = dict(sources)
        self.points = []
        self.sweeps = []

    def add(self, values):
        if set(values) != set(self.sources):
            raise ValueError("a state must give every swept source its value")
        self.points.append(dict(values))

    def close(self, before=()):
        """Sweep the states added since the last sweep, after the control lines before."""
        first = self.sweeps[-1][1] + 1 if self.sweeps else 0
        last = len(self.points) - 1
        if last < first:
            raise ValueError("a sweep needs at least one state")
        self.sweeps.append((first, last, list(before)))

    def cards(self):
        """VSTATE and a B-source for every swept source, with its value at each index.

        Values are kept as text, so a table holds exactly what an alter would
        have set. A table keeps only the indices next to a change, and
        between two indices its value is never solved.
        """
        lines = [f"{self.SWEPT} state 0 0"]
        for name, (plus, minus) in self.sources.items():
            column = [point[name] for point in self.points]
            kept = [index for index, value in enumerate(column)
                    if index in (0, len(column) - 1) or value != column[index - 1] or value != column[index + 1]]
            pairs = [f"{index}, {column[index]}" for index in kept]
            if len(pairs) == 1:
                pairs.append(f"1, {column[0]}")
            lines.append(f"{name} {plus} {minus} V=pwl(v(state),")
            lines += ["+ " + ", ".join(pairs[start:start + 8]) + ("," if start + 8 < len(pairs) else ")")
                      for start in range(0, len(pairs), 8)]
        return lines

    def run(self, folder, name, title, netlist, options, vectors):
        """Solve every state and return the vectors at each, [index][vector].

        netlist holds the deck's cards but the swept sources, options the
        control lines that every run starts with. Each run has a folder of
        its own under folder.
        """
        cards = [*netlist, "* swept sources, by state", *self.cards()]

        # Solve each sweep's first state from scratch
        # The op goes straight to gmin stepping, because the direct Newton
        # attempt from zero always fails on these decks. The sweeps leave the
        # option out, because in ngspice-45 it makes every point of a sweep
        # step gmin.
        control = [*options, "option noopiter", "set numdgt=12"]
        for number, (first, _, before) in enumerate(self.sweeps):
            control += [*before, f"alter {self.SWEPT} dc = {first}", "op",
                        f"print all > {self.START.format(number)}"]
        start = folder / "start"
        text = self.solve(start, f"{name} start", title, cards, control, self.START.format(len(self.sweeps) - 1))
        starts = stepping_runs(text)

        # Sweep from each first state's solution
        fixed = driven_nodes(cards)
        rows, stepped = [], 0
        for number, (first, last, before) in enumerate(self.sweeps):
            values = read_nodes((start / self.START.format(number)).read_text(), start / self.START.format(number))
            nodesets = [f".nodeset v({node})={value}" for node, value in values.items() if node not in fixed]
            control = [*options, self.REFINE, "set numdgt=12", "set wr_singlescale", "set wr_vecnames", *before,
                       f"dc {self.SWEPT} {first} {last} 1", f"wrdata {self.OUTPUT} " + " ".join(vectors)]
            run = folder / f"sweep{number}"
            text = self.solve(run, f"{name} sweep {number}", title, cards + nodesets, control, self.OUTPUT)
            stepped += stepping_runs(text)
            rows.append(self.read((run / self.OUTPUT).read_text(), vectors, first, last, run / self.OUTPUT))
        print(f"{name}: {len(self.points)} states in {len(self.sweeps)} sweeps; gmin stepping at "
              f"{starts} sweep starts and {stepped} later points", flush=True)
        return np.concatenate(rows)

    @staticmethod
    def solve(folder, name, title, cards, control, output):
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        lines = [title, *cards, ".control", *control, ".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        text = run_ngspice(folder, name, output)
        if "transient op started" in text.lower():
            raise BenchError(f"an operating point of {name} fell back to a transient; see {folder / 'ngspice.log'}")
        return text

    @staticmethod
    def read(text, vectors, first, last, path):
        """Vectors at the indices first to last, [point][vector], from one sweep's output.

        The output holds a header of the index and the vectors, then a row a
        point. An index out of turn, a missing point or a value that is not a
        number fails the run.
        """
        header = ["v-sweep"] + [vector.lower() for vector in vectors]
        lines = [line for line in text.splitlines() if line.strip()]
        if not lines or [word.lower() for word in lines[0].split()] != header:
            raise BenchError(f"{path} does not start with the header {' '.join(header)}")
        rows = []
        for line in lines[1:]:
            try:
                numbers = [float(word) for word in line.split()]
            except ValueError:
                numbers = []
            if (len(numbers) != len(header) or numbers[0] != first + len(rows)
                    or not np.all(np.isfinite(numbers))):
                raise BenchError(f"unexpected line '{line.strip()}' in {path}")
            rows.append(numbers[1:])
        count = last - first + 1
        if len(rows) != count:
            raise BenchError(f"{path} holds {len(rows)} of {count} points; see ngspice.log beside it")
        return np.array(rows).reshape(count, len(vectors))


def stepping_runs(text):
    """How often ngspice fell back to gmin or source stepping."""
    return len(re.findall(r"(?im)^note: starting .*(?:gmin|source) stepping", text))


def driven_nodes(cards):
    """Nodes on a top-level V or B source, which take no nodeset.

    A nodeset on such a node stopped the KLU sweep with "out of memory".
    """
    nodes, depth = {"0"}, 0
    for line in cards:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "vb" and len(words) >= 3:
            nodes.update(words[1:3])
    return nodes


def read_nodes(text, path):
    """Node voltages from 'print all' after an op, without device nodes or branch currents."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and "#" not in match[1] and not match[1].startswith("i("):
            values[match[1]] = match[2]
    if not values:
        raise BenchError(f"{path} holds no node voltages")
    return values


# Operating points of the whole DAC
LOADS = {"VLOADP": "loadp", "VLOADN": "loadn"}


def static_harness():
    """The bench harness with the logic and its bridges taken out.

    OperatingPoints drives the same 1 kohm resistors into the latches from
    swept sources, and no MOS instance is added or moved, so one seed still
    gives the same die. CLK sits low at an operating point, so every latch
    is open and follows its input. VLOADP and VLOADN stay in place to carry
    the output currents, and a swept source in series with each moves the
    load's far end.
    """
    lines, skipping = [], False
    for line in HARNESS.read_text().splitlines():
        if line.startswith("+"):
            if not skipping:
                lines.append(line)
            continue
        words = line.split()
        skipping = bool(words) and (words[0].upper().startswith("A") or
                                    (words[0].lower() == ".model" and words[1].startswith("bridge")))
        if words and words[0] in LOADS:
            if words[2] != LOADS[words[0]]:
                raise BenchError(f"{HARNESS} has {words[0]} into {words[2]}, not {LOADS[words[0]]}")
            line = " ".join([words[0], words[1], f"{words[2]}_drop", *words[3:]])
        if not skipping:
            lines.append(line)
    return "\n".join(lines) + "\n"


def static_sources():
    """Nodes of the swept sources: one into each latch resistor, one in series with each load."""
    sources = {f"BS{name}": (f"{name}_a", "0") for name in INPUTS}
    sources |= {f"B{load[1:]}": (f"{node}_drop", node) for load, node in LOADS.items()}
    return sources


def input_levels(code, word, trim, rounding=False):
    """Logic levels of the 44 latch inputs for one static state in conversion.

    word is the CALDAC word that the lookup gives for the code's MSB part.
    rounding steers the rounding cell to IOUTP, which only a bench does.
    """
    msb, ulsb = code >> 6, (code >> 3) & 7
    cells = [int(msb > index) for index in range(MSB_COUNT)] + [int(ulsb > index) for index in range(7)]
    cells += [(code >> bit) & 1 for bit in range(3)] + [0]
    caldac = [(word >> bit) & 1 for bit in range(len(CALDAC_WEIGHTS))] + [int(rounding)]
    controls = [0, 0, 0, 1, 0, 0]
    trim_bits = [(trim >> bit) & 1 for bit in range(5)]
    return dict(zip(INPUTS, cells + caldac + controls + trim_bits))


def transition_states(name, condition, trim, words):
    """Endpoints and both sides of every MSB transition, at one trim and set of words."""
    below, at = msb_transition_codes()
    codes = [("0", 0), ("1023", 1023)]
    codes += [(f"below{j}", int(code)) for j, code in enumerate(below, start=1)]
    codes += [(f"at{j}", int(code)) for j, code in enumerate(at, start=1)]
    return [(f"{name}_{label}", input_levels(code, words[code >> 6], trim), condition, None)
            for label, code in codes]


def transitions(points, name):
    """DNL of the 15 MSB transitions on I_P - I_N."""
    def differential(label):
        positive, negative = points[f"{name}_{label}"][:2]
        return positive - negative

    lsb = (differential("1023") - differential("0")) / 1023
    below = [differential(f"below{j}") for j in range(1, MSB_COUNT + 1)]
    at = [differential(f"at{j}") for j in range(1, MSB_COUNT + 1)]
    return msb_dnl(below, at, lsb)


class Condition(NamedTuple):
    vdd: float
    temp: float


class OperatingPoints:
    """Labelled static states of the whole DAC, solved in one ngspice process.

    Each state is (label, levels), with levels from input_levels. A state
    may also move the loads' far ends (drops below VDD of IOUTP and IOUTN
    at that state's currents) or the supply and temperature. Consecutive
    states of one supply and temperature form one DC sweep.
    """

    def __init__(self, runs):
        self.runs = runs

    def netlist(self):
        return [
            f'.include "{self.runs.header}"',
            f'.include "{self.runs.netlist}"',
            f'.include "{ROOT / "spice" / "kuscal.spice"}"',
            static_harness(),
        ]

    def run(self, name, states, supply=False):
        """Solve every state and return {label: (I_P, I_N[, I_VDD])} in amperes.

        states holds (label, levels) or (label, levels, condition, loads):
        condition is None for the corner's own supply and temperature, loads
        None for the bench's loads or (V_P, V_N), the values of VLOADP and
        VLOADN.
        """
        sweep = StateSweep(static_sources())
        own = Condition(self.runs.vdd, self.runs.temp)
        held = {node: 0 for node in INPUTS}
        before, condition_now = [], None
        for label, levels, condition, loads in ((tuple(state) + (None, None))[:4] for state in states):
            condition = condition or own
            if condition != condition_now:
                if condition_now is not None:
                    sweep.close(before)
                before = [f"option temp={condition.temp:g}", f"alter VDDA dc = {condition.vdd:.4f}"]
                condition_now = condition
            held.update(levels)
            loads = loads or (0.0, 0.0)
            values = {f"BS{node}": f"{condition.vdd * level:.4f}" for node, level in held.items()}
            values |= {"BLOADP": f"{loads[0]:.6f}", "BLOADN": f"{loads[1]:.6f}"}
            sweep.add(values)
        sweep.close(before)

        print(f"{name}: {len(states)} operating points at {self.runs.corner}", flush=True)
        started = time.time()
        options = [f"option {TOLERANCE}", "option klu", "set num_threads=1"]
        values = sweep.run(self.runs.folder / name, name, f"* kuscal {name} operating points", self.netlist(),
                           options, self.currents(supply))
        print(f"{name}: ngspice took {time.time() - started:.0f} s", flush=True)
        return self.label(values, [state[0] for state in states], self.runs.folder / name)

    @staticmethod
    def currents(supply):
        return ["i(vloadp)", "i(vloadn)"] + (["i(vdda)"] if supply else [])

    @staticmethod
    def label(values, labels, folder):
        """Currents of each state, by label."""
        if len(set(labels)) != len(labels):
            raise BenchError(f"two operating points share a label in {folder}")
        return {label: tuple(float(value) for value in row) for label, row in zip(labels, values)}


# Comparator alone with its preamp on, the bus idle and the latch in reset
IDLE_COMPARATOR = [
    "VDD vdd 0 {vdd}",
    "RPRE 0 pre 100", "RSELA 0 sela 100", "RSELB 0 selb 100", "RSTB 0 stb 100", "REN vdd en 100",
    "CDAC calbus 0 500f",
    "XCMP calbus sela selb pre stb en cmp vdd 0 kuscal_cmp",
]


def integrator_farads(runs, drop=0.17, frequency=1e6):
    """Capacitance at INTA at the corner, with the comparator idle and INTA below VDD by drop.

    The kit's MIM moves by about 10 % over the corners, so the integrator
    drop is compared with this rather than with the drawn 65 pF.
    """
    folder = runs.folder / "integrator"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "* kuscal integrator capacitance",
        f'.include "{runs.header}"',
        f'.include "{runs.netlist}"',
        *IDLE_COMPARATOR,
        f"VLEVEL xcmp.inta 0 dc {runs.vdd - drop:.4f} ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let integrator_farads = abs(imag(i(vlevel)))/(2*pi*{frequency:g})",
        "print integrator_farads",
        ".endc",
        ".end",
    ]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    text = run_ngspice(folder, "integrator")
    values = re.findall(r"(?m)^integrator_farads\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(values) != 1 or not 1e-12 < float(values[0]) < 1e-9:
        raise BenchError(f"integrator run printed no usable capacitance; see {folder / 'ngspice.log'}")
    return float(values[0])


def cycles_of(lines):
    """Clock cycles that a command file takes, but for a calibration's wait for busy."""
    total = 0
    for line in lines:
        fields = line.split()
        if fields[0] == "code":
            total += int(fields[2])
        elif fields[0] in ("reset", "idle"):
            total += int(fields[1])
        elif fields[0] == "dump":
            total += 17
        else:
            total += 1
    return total


class Sequence:
    """The command sequencer's log: code windows, calibration and read-back."""

    def __init__(self, path):
        if not path.exists():
            raise BenchError(f"{path} is missing: the logic never ran")
        self.codes, self.words, self.trim, self.clip, self.busy = {}, {}, None, None, None
        self.starts, self.held_on = [], {}
        last_code = None
        self.ended = False
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "start":
                self.starts.append((float(fields[1]) * 1e-9, " ".join(fields[2:])))
                if last_code is not None:
                    self.held_on[last_code] = fields[2] == "code"
                    last_code = None
            elif fields[0] == "code":
                self.codes[fields[1]] = (int(fields[2]), float(fields[3]) * 1e-9, int(fields[4]))
                last_code = fields[1]
            elif fields[0] == "trim":
                self.trim = int(fields[1])
            elif fields[0] == "word":
                self.words[int(fields[1])] = int(fields[2])
            elif fields[0] == "clip":
                self.clip = int(fields[1])
            elif fields[0] == "busy":
                self.busy = int(fields[1])
            elif fields[0] == "end":
                self.ended = True
        if not self.ended:
            raise BenchError(f"{path} has no end line: the run stopped before its command file did")

    def window(self, label):
        """The last full clock period of a held code, at the outputs.

        Cells move one edge after the code is registered and the latches pass
        them on half a period later. A load that follows reaches the CALDAC one
        cycle sooner than a code would, so the code's last period is lost then.
        """
        if label not in self.codes:
            raise BenchError(f"the sequence log has no code labelled {label}")
        _, first_edge, cycles = self.codes[label]
        end = first_edge + (cycles + (1.5 if self.held_on.get(label, True) else 0.5)) * PERIOD
        if end - PERIOD < first_edge + 2.5 * PERIOD - 1e-12:
            raise BenchError(f"code {label} is held {cycles} cycles, too short to settle before its window")
        return end - PERIOD, end


class Waves:
    """Vectors written by wrdata: one time column before every vector."""

    def __init__(self, path, names):
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * len(names) or len(data) < 10:
            raise BenchError(f"{path} does not hold the {len(names)} saved vectors")
        self.time = data[:, 0]
        self.vectors = {name.lower(): data[:, 2 * index + 1] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.vectors[name.lower()]

    def average(self, name, start, end):
        """Time average over [start, end], trapezoidal on the simulator's own points."""
        if not self.time[0] <= start < end <= self.time[-1]:
            raise BenchError(f"window {start:.4g}..{end:.4g} s lies outside the run")
        inside = (self.time > start) & (self.time < end)
        time = np.concatenate(([start], self.time[inside], [end]))
        value = np.interp(time, self.time, self[name])
        return float(np.trapezoid(value, time) / (end - start))

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    def highest(self, name, start, end):
        inside = (self.time >= start) & (self.time <= end)
        return float(self[name][inside].max())


def output(waves, sequence, label):
    """Currents into IOUTP and IOUTN over a held code's last period."""
    start, end = sequence.window(label)
    return (waves.average("i(vloadp)", start, end), waves.average("i(vloadn)", start, end))


# DC bench of the cells at one trim code
def dc_states(trim, trim_sides=True, trim_law=False):
    """Static states that give every cell current at a trim code.

    The agreement states come first, at the reset trim and words. trim_sides
    adds L at the trim codes either side of the stored one, and trim_law L at
    every trim code.
    """
    states = [(label, input_levels(code, RESET_WORD, RESET_TRIM)) for label, code in AGREEMENT_CODES]

    def at(label, code, word=RESET_WORD, code_trim=trim, rounding=False):
        states.append((label, input_levels(code, word, code_trim, rounding)))

    # Lower segments, with w[0] on the CALDAC
    at("zero", 0)
    for unit in range(1, 8):
        at(f"ulsb{unit}", 8 * unit)
    for weight in (1, 2, 4):
        at(f"llsb{weight}", weight)

    # MSB cells across their own transitions, with every word but w[0] at 0
    for j in range(1, MSB_COUNT + 1):
        at(f"below{j}", 64 * j - 1, RESET_WORD if j == 1 else 0)
        at(f"msb{j}", 64 * j, 0)

    # CALDAC bits at code 64, each against word 0
    for bit in range(len(CALDAC_WEIGHTS)):
        at(f"base{bit}", 64, 0)
        at(f"caldac{bit}", 64, 1 << bit)

    # Rounding cell, steered to IOUTP
    at("round_base", 64, 0)
    at("round_on", 64, 0, rounding=True)

    # L at the trim codes either side
    if trim_sides:
        for side, code in (("down", trim - 1), ("up", trim + 1)):
            if 0 <= code <= TRIM_TOP:
                at(f"trim_{side}_0", 0, code_trim=code)
                at(f"trim_{side}_63", 63, code_trim=code)

    # L at every trim code
    if trim_law:
        for code in range(TRIM_TOP + 1):
            at(f"law{code}_0", 0, code_trim=code)
            at(f"law{code}_63", 63, code_trim=code)
    return states


AGREEMENT_CODES = (("agree0", 0), ("agree63", 63), ("agree64", 64))


def agreement_codes():
    """MSB cell 1 and L at the reset trim and words, which every clocked run starts from.

    Measured before any calibration, so every deck sees the same trim and
    words at that point.
    """
    return [f"code {code} 2 {label}" for label, code in AGREEMENT_CODES[:-1]] + ["code 64 3 agree64"]


def clocked_agreement(waves, sequence):
    """Mean I_P and I_N over the agreement codes' windows of a clocked run."""
    return {label: output(waves, sequence, label) for label, _ in AGREEMENT_CODES}


def agreement(points):
    """MSB cell 1 and L, as seen at IOUTP: (I64 - I0, I63 - I0)."""
    zero = points["agree0"][0]
    return (points["agree64"][0] - zero, points["agree63"][0] - zero)


def half_steps(points, side="differential"):
    """Half of I_P - I_N at every point, or I_P alone with side "positive"."""
    if side == "positive":
        return {label: values[0] for label, values in points.items()}
    return {label: (values[0] - values[1]) / 2 for label, values in points.items()}


def measured_trim_law(points):
    """Trim law from L at every trim code, relative to the reset trim."""
    half = half_steps(points)
    lower = np.array([half[f"law{code}_63"] - half[f"law{code}_0"] for code in range(TRIM_TOP + 1)])
    if np.any(np.diff(lower) <= 0):
        raise BenchError("L does not rise with every trim code")
    return TrimLaw.measured(lower / lower[RESET_TRIM])


def cells_from_dc(points, trim, trim_law=None, side="differential"):
    """Cell currents from the DC bench, referred to a trim scale of 1.0.

    Each cell is half the step that it makes in I_P - I_N, because the DNL is
    taken on that difference and the total current moves with the outputs.
    With side "positive" each cell is its step in I_P, as an integrator sees it.
    """
    trim_law = trim_law or TrimLaw.nominal()
    scale = trim_law.scale(trim)
    half = half_steps(points, side)

    zero = half["zero"]
    ulsb = np.diff([zero] + [half[f"ulsb{u}"] for u in range(1, 8)])
    llsb = np.array([half[f"llsb{b}"] - zero for b in (1, 2, 4)])
    caldac = np.array([half[f"caldac{bit}"] - half[f"base{bit}"] for bit in range(len(CALDAC_WEIGHTS))])
    rounding = half["round_on"] - half["round_base"]

    # Each MSB cell from the step at its own transition plus the 63 I_u below,
    # so the output's droop between distant codes stays out of the cell.
    # Codes 0 and 63 carry w[0] = 32, so the first step also lost the 8 I_u
    # CALDAC cell; every other code 64j - 1 carries the word 0.
    lower = half["below1"] - zero
    msb = np.array([half[f"msb{j}"] - half[f"below{j}"] + lower + (caldac[5] if j == 1 else 0.0)
                    for j in range(1, MSB_COUNT + 1)])

    # The dummy never reaches IOUTP in conversion, so it is taken as the 1 I_u
    # LLSB cell, its own copy
    dummy = llsb[0]
    if min(msb.min(), ulsb.min(), llsb.min(), caldac.min(), dummy, rounding) <= 0:
        raise BenchError("a cell current from the DC bench is not positive")
    return Cells(msb=msb, ulsb=ulsb / scale, llsb=llsb / scale, dummy=dummy / scale,
                 caldac=caldac / scale, rounding=rounding / scale, trim_law=trim_law)


def trim_steps(points, cells, trim):
    """How much L falls to the trim code below and rises to the one above.

    Each side is L at the stored trim times the ratio of the lower segments'
    63 I_u at that code to the same at the stored trim. None at a range end.
    """
    half = half_steps(points)
    lower = half["below1"] - half["zero"]
    reference = cells.reference(trim)
    steps = {}
    for side, sign in (("down", -1), ("up", 1)):
        if f"trim_{side}_63" not in half:
            steps[side] = None
            continue
        ratio = (half[f"trim_{side}_63"] - half[f"trim_{side}_0"]) / lower
        steps[side] = sign * reference * (ratio - 1)
        if steps[side] <= 0:
            raise BenchError(f"L does not move {side} with the trim code: ratio {ratio:.6f}")
    return steps["down"], steps["up"]


def comparison_loads(states, conversion):
    """The DC states again, with IOUTP held at the comparison drain and IOUTN at VDD.

    In calibration AP goes to an integrator and AN to VDD. Each state moves
    the loads' far ends by what its own conversion currents dropped across
    them, which leaves the outputs within microvolts of their targets.
    """
    moved = []
    for label, levels in states:
        if label.startswith("agree"):
            continue
        positive, negative = conversion[label][:2]
        loads = (COMPARISON_DROP - LOAD_OHMS * positive, -LOAD_OHMS * negative)
        moved.append((label, levels, None, loads))
    return moved


def comparator_model(runs, farads):
    """The model's comparator, at the offset and noise that the comparator rows allow.

    The offset is drawn once from the run's mismatch seed, so each sample has
    its own, and from NOMINAL_SEED in a run without mismatch. Both are turned
    into window currents through the integrator at the corner, farads.
    """
    volts_per_ampere = WINDOW_CYCLES * PERIOD / farads
    seed = int(os.environ.get("SIGNOFF_SEED") or NOMINAL_SEED)
    offset = COMPARATOR_OFFSET / 3 * np.random.default_rng(seed).standard_normal()
    print(f"comparator model: offset {offset * 1e3:+.3f} mV (seed {seed}), noise {COMPARATOR_NOISE * 1e6:.0f} uV rms, "
          f"{volts_per_ampere * 1e-6 * 1e3:.3f} mV per uA", flush=True)
    return {"offset": offset / volts_per_ampere, "noise": COMPARATOR_NOISE / volts_per_ampere, "seed": seed}


def check_agreement(first, second, what, limit=1e-3):
    """Two decks measured the same currents; a different die shows here."""
    worst = 0.0
    for name, a, b in zip(("MSB cell 1", "L"), first, second):
        error = abs(a - b) / abs(b)
        worst = max(worst, error)
        print(f"agreement {name}: {a * 1e6:.4f} uA in the {what[0]} run, "
              f"{b * 1e6:.4f} uA in the {what[1]} run ({100 * error:.4f} %)", flush=True)
    if worst > limit:
        raise BenchError(f"the {what[0]} and {what[1]} runs disagree by {100 * worst:.3f} %, "
                         f"beyond {100 * limit:.1f} %: they do not simulate the same die")
    return worst


def describe_cells(cells, trim):
    print(f"cells at trim {trim} (I_u = {UNIT * 1e6:.4f} uA):", flush=True)
    print("  msb / 64 I_u: " + " ".join(f"{value / (64 * UNIT):.4f}" for value in cells.msb), flush=True)
    print(f"  L / 64 I_u: {cells.reference(trim) / (64 * UNIT):.4f}, "
          f"MSB mean / 64 I_u: {cells.msb.mean() / (64 * UNIT):.4f}", flush=True)
    print("  caldac / I_u: " + " ".join(f"{value / UNIT:.4f}" for value in cells.caldac_at(trim)), flush=True)
    print(f"  rounding / I_u: {cells.rounding_at(trim) / UNIT:.4f}", flush=True)
