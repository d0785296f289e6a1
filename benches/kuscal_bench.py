"""Transistor runs of the whole DAC"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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

PERIOD = 10e-9
COSIM_IMAGE = ROOT / "build" / "cosim" / "kuscal_cosim.vvp"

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

    def run(self, name, sequence, saves, calibration_cycles=0):
        """Run one deck in its own folder and return its log and waveforms."""
        cycles = cycles_of(sequence) + calibration_cycles + 6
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
    """Run folder/deck.sp in batch mode; any error, or a missing output file, fails the run."""
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.search(r"(?i)\berror\b|aborted|timestep too small|singular", line)]
    if done.returncode != 0 or errors or (output and not (folder / output).exists()):
        detail = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"{name} run failed: {detail}; see {folder / 'ngspice.log'}")
    return text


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
    """Clock cycles that a command file takes, but for its calibrations."""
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
        self.codes, self.words, self.trim, self.clip, self.calibrations = {}, {}, None, None, []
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
            elif fields[0] == "cal_done":
                cycles = int(fields[2].split("=")[1])
                self.calibrations.append((float(fields[1]) * 1e-9, cycles))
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
def dc_sequence(trim, w1, trim_sides=True):
    """Codes that give every cell current, with w[1] and the trim loaded first.

    trim_sides adds L at the trim codes either side of the stored one.
    """
    lines = SETTLE + agreement_codes() + [f"load 16 {trim}", f"load 1 {w1}", f"idle {TRIM_SETTLE}"]
    lines += ["code 0 2 zero"]
    lines += [f"code {8 * u} 2 ulsb{u}" for u in range(1, 8)]
    lines += [f"code {b} 2 llsb{b}" for b in (1, 2)] + ["code 4 3 llsb4"]

    # MSB cells across their own transitions, with every word at 0
    lines += [f"load {j} 0" for j in range(1, MSB_COUNT + 1)]
    for j in range(1, MSB_COUNT + 1):
        lines += [f"code {64 * j - 1} 2 below{j}", f"code {64 * j} 2 msb{j}"]
    lines[-1] = lines[-1].replace(" 2 ", " 3 ")

    # CALDAC bits through w[1], each against word 0 just before it
    for bit in range(len(CALDAC_WEIGHTS)):
        lines += ["load 1 0", f"code 64 3 base{bit}", f"load 1 {1 << bit}", f"code 64 3 caldac{bit}"]

    # Rounding cell, steered to IOUTP by the bench
    # The bench's steering skips the logic's two cycles of latency, so an idle
    # cycle keeps each switch out of the window before it.
    lines += ["load 1 0", "code 64 3 round_base", "idle 1", "round 1", "code 64 3 round_on", "idle 1", "round 0"]

    # Lower segments at the trim codes either side
    for side, code in (("down", trim - 1), ("up", trim + 1)):
        if trim_sides and 0 <= code <= TRIM_TOP:
            lines += [f"load 16 {code}", f"idle {TRIM_SETTLE}", f"code 0 2 trim_{side}_0", f"code 63 3 trim_{side}_63"]
    return lines


def agreement_codes():
    """MSB cell 1 and L at the reset trim and words, which every run starts from.

    Measured before any calibration, so every deck sees the same trim and
    words at that point.
    """
    return ["code 0 2 agree0", "code 63 2 agree63", "code 64 3 agree64"]


def agreement(waves, sequence):
    """MSB cell 1 and L, as seen at IOUTP: (I64 - I0, I63 - I0)."""
    zero = output(waves, sequence, "agree0")[0]
    return (output(waves, sequence, "agree64")[0] - zero, output(waves, sequence, "agree63")[0] - zero)


def half_steps(waves, sequence):
    """Half of I_P - I_N over every labelled code's window."""
    half = {}
    for label in sequence.codes:
        positive, negative = output(waves, sequence, label)
        half[label] = (positive - negative) / 2
    return half


def cells_from_dc(waves, sequence, trim, trim_law=None):
    """Cell currents from the DC bench, referred to a trim scale of 1.0.

    Each cell is half the step that it makes in I_P - I_N, because the DNL is
    taken on that difference and the total current moves with the outputs.
    """
    trim_law = trim_law or TrimLaw.nominal()
    scale = trim_law.scale(trim)
    half = half_steps(waves, sequence)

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


def trim_steps(waves, sequence, cells, trim):
    """How much L falls to the trim code below and rises to the one above.

    Each side is L at the stored trim times the ratio of the lower segments'
    63 I_u at that code to the same at the stored trim. None at a range end.
    """
    half = half_steps(waves, sequence)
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
