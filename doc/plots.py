"""Datasheet plots"""

import argparse
import io
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from step_post import FULL_SCALE_CODES, SETTLED_PERIODS, read_latch_code, read_step_waves, settling  # noqa: E402
from waveform import PERIOD, MeasureError, falling_edges, mean  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SPARE_COLOURS = ("tab:purple", "tab:orange", "tab:brown", "tab:olive", "tab:cyan")

MSB_COUNT = 15
DNL_LIMIT = 0.5
DIES = 500
INL_LIMIT = 0.6
YIELD_LINE = 95
SAMPLES = 128
SIGNAL_BIN = 13
CLOCK_HZ = 100e6
FLOOR_DBC = -130
STEP_BEFORE = 3e-9
STEP_AFTER = 15e-9
STEP_ZOOM_LSB = 4

WIDTH, HEIGHT, DPI = 8, 5, 100


class PlotError(Exception):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


def shown(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ---- Run folders -------------------------------------------------------------------


def describe(name):
    """A run folder's name as text, for example 'ss_cold, sample 2'."""
    parts = re.split(r"_(vdd|temp|sample)_", name)
    words = [parts[0]]
    for key, value in zip(parts[1::2], parts[2::2]):
        words.append({"vdd": f"{value} V", "temp": f"{value} C", "sample": f"sample {value}"}[key])
    return ", ".join(words)


def corner_of(name):
    return re.split(r"_(vdd|temp|sample)_", name)[0]


def order(name):
    corner = corner_of(name)
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, corner, name != corner, name


def corner_folders(run, bench):
    """Every corner folder of a bench, in corner order."""
    bench_folder = run / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{shown(bench_folder)} is missing: the run has no {bench} bench")
    folders = sorted((path for path in bench_folder.iterdir() if path.is_dir()), key=lambda path: order(path.name))
    if not folders:
        raise PlotError(f"{shown(bench_folder)} holds no corner folder")
    return folders


def holding(folder, bench, needed):
    if not (folder / needed).exists():
        raise PlotError(f"{shown(folder / needed)} is missing: that {bench} run did not finish")
    return folder


def every_folder(run, bench, needed):
    return [holding(folder, bench, needed) for folder in corner_folders(run, bench)]


def first_folder(run, bench, needed):
    """The first folder in corner order, for plots that show one run."""
    folders = corner_folders(run, bench)
    if len(folders) > 1:
        say(f"{bench}: {len(folders)} runs found, plotting {folders[0].name}")
    return holding(folders[0], bench, needed)


def transistor_view(run):
    """How the transistor runs saw the blocks, from the run's netlists folder."""
    folder = run / "netlists"
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)} is missing, so the view of the transistor runs is unknown")
    extracted = sorted(path.stem for path in folder.glob("kuscal_*.spice") if "." not in path.stem)
    if not extracted and not list(folder.glob("kuscal_*.schematic.spice")):
        raise PlotError(f"{shown(folder)} holds no kuscal netlist")
    if extracted:
        return "transistors (schematic, " + " and ".join(extracted) + " extracted)"
    return "transistors (schematic)"


def corner_colour(name):
    corner = corner_of(name)
    if corner not in COLOURS:
        COLOURS[corner] = SPARE_COLOURS[(len(COLOURS) - len(CORNERS)) % len(SPARE_COLOURS)]
    return COLOURS[corner]


# ---- Readers -----------------------------------------------------------------------


def figure_line(text, name):
    """The value of a 'name = value' line, or None when the text has none."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"unreadable figure '{name} = {found[-1]}'") from None


def read_dnl_log(path):
    """The DNL table of one dnl run: j, then raw, trimmed, calibrated and model DNL in LSB."""
    if not path.exists():
        raise PlotError(f"{shown(path)} is missing")
    lines = path.read_text(errors="replace").splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() == ["j", "raw", "trimmed", "cal", "model"]]
    if len(headers) != 1:
        raise PlotError(f"{shown(path)} holds {len(headers)} DNL table headers, not one: the run did not finish")

    # Read the 15 transitions below the header
    rows = lines[headers[0] + 1 : headers[0] + 1 + MSB_COUNT]
    table = []
    for number, line in enumerate(rows, start=1):
        fields = line.split()
        try:
            if len(fields) != 5 or int(fields[0]) != number:
                raise ValueError
            table.append([float(field) for field in fields[1:]])
        except ValueError:
            raise PlotError(f"{shown(path)}: DNL table line {number} reads '{line}'") from None
    if len(table) != MSB_COUNT:
        raise PlotError(f"{shown(path)}: the DNL table ends after {len(table)} of {MSB_COUNT} lines")
    table = np.array(table)
    if not np.isfinite(table).all():
        raise PlotError(f"{shown(path)}: the DNL table holds a value that is not finite")

    # Check the table against the run's own worst figures
    text = "\n".join(lines)
    result = {"raw": table[:, 0], "trimmed": table[:, 1], "cal": table[:, 2], "model": table[:, 3]}
    for column, name in (("raw", "dnl_raw_lsb"), ("trimmed", "dnl_trimmed_lsb"), ("cal", "dnl_cal_lsb")):
        try:
            figure = figure_line(text, name)
        except PlotError as error:
            raise PlotError(f"{shown(path)}: {error}") from None
        if figure is None:
            raise PlotError(f"{shown(path)} has no line '{name} = ...'")
        if abs(np.abs(result[column]).max() - figure) > 1e-3:
            raise PlotError(f"{shown(path)}: {name} = {figure} does not match the table's largest |{column}|")
        result[name] = figure
    return result


def read_model_dies(path):
    """Columns of the model's die file, each an array over the dies."""
    if not path.exists():
        raise PlotError(f"{shown(path)} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{shown(path)}: line {number} reads '{line}', not 'die inl_raw inl_cal dnl_cal clip'") from None
    if len(rows) != DIES:
        raise PlotError(f"{shown(path)} holds {len(rows)} dies, not {DIES}")

    data = np.array(rows)
    die, inl_raw, inl_cal, dnl_cal, clip = data.T
    if not np.isfinite(data).all():
        raise PlotError(f"{shown(path)} holds a value that is not finite")
    if np.any(die != np.round(die)) or len(np.unique(die)) != DIES:
        raise PlotError(f"{shown(path)}: the die numbers are not {DIES} distinct integers")
    if np.any(data[:, 1:4] < 0):
        raise PlotError(f"{shown(path)}: a largest |INL| or |DNL| is negative")
    if not np.isin(clip, (0, 1)).all():
        raise PlotError(f"{shown(path)}: the clip column holds a value other than 0 and 1")
    return {"die": die.astype(int), "inl_raw": inl_raw, "inl_cal": inl_cal, "dnl_cal": dnl_cal,
            "clip": clip.astype(bool)}


def read_tone_record(path):
    """The 128 period means of I_P - I_N, in amperes."""
    if not path.exists():
        raise PlotError(f"{shown(path)} is missing")
    try:
        record = np.loadtxt(path, comments="#", ndmin=1)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    if record.ndim != 1 or record.size != SAMPLES:
        raise PlotError(f"{shown(path)} holds {record.size} values in shape {record.shape}, not {SAMPLES} in one column")
    if not np.isfinite(record).all():
        raise PlotError(f"{shown(path)} holds a value that is not finite")
    return record


def tone_spectrum(record):
    """Bins 0 to N/2 in dBc, the SFDR and the largest spur's bin.

    The power is one-sided and unwindowed, with DC left out of the spurs, as
    in the tone bench's own SFDR.
    """
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1 : SAMPLES // 2] *= 2
    fundamental = power[SIGNAL_BIN]
    if fundamental == 0:
        raise PlotError(f"the record has no power at bin {SIGNAL_BIN}")
    spurs = power.copy()
    spurs[[0, SIGNAL_BIN]] = 0
    spur_bin = int(np.argmax(spurs))
    with np.errstate(divide="ignore"):
        dbc = np.maximum(10 * np.log10(power / fundamental), FLOOR_DBC)
    sfdr = float(10 * np.log10(fundamental / spurs[spur_bin])) if spurs[spur_bin] > 0 else np.inf
    return dbc, sfdr, spur_bin


def read_step(folder):
    """The step's waves about its latching edge, with the figures the step bench takes."""
    try:
        registered = read_latch_code(folder / "sequence.log")
        time, out, clock = read_step_waves(folder / "step_waves.txt")
        step, band, latch, settle = settling(time, out, clock, registered)
        initial = mean(time, out, latch - 2 * PERIOD, latch - 0.2e-9)
    except MeasureError as error:
        raise PlotError(f"{shown(folder)}: {error}") from None
    if time[0] > latch - STEP_BEFORE:
        raise PlotError(f"{shown(folder)}: the run starts less than {STEP_BEFORE * 1e9:.0f} ns before the step")

    # Output a whole number of periods later, which the settling row judges
    later = np.interp(time + SETTLED_PERIODS * PERIOD, time, out)
    window = (time >= latch - STEP_BEFORE) & (time <= latch + STEP_AFTER)
    return {"time": time[window] - latch, "out": out[window], "later": later[window], "initial": initial,
            "final": initial + step, "lsb": abs(step) / FULL_SCALE_CODES, "band": band, "settle": settle,
            "edges": falling_edges(time, clock) - latch}


# ---- Inputs of each plot ------------------------------------------------------------


def dnl_inputs(run):
    runs = []
    for folder in every_folder(run, "dnl", "command.log"):
        say(f"reading {shown(folder / 'command.log')}")
        runs.append((folder.name, read_dnl_log(folder / "command.log")))
    return {"runs": runs, "view": transistor_view(run)}


def inl_inputs(run):
    corners = []
    for folder in every_folder(run, "model", "model_dies.txt"):
        say(f"reading {shown(folder / 'model_dies.txt')}")
        corners.append((folder.name, read_model_dies(folder / "model_dies.txt")))
    return {"corners": corners, "view": "model"}


def tone_inputs(run):
    folder = first_folder(run, "tone", "tone_record.txt")
    say(f"reading {shown(folder / 'tone_record.txt')}")
    record = read_tone_record(folder / "tone_record.txt")
    dbc, sfdr, spur_bin = tone_spectrum(record)
    return {"name": folder.name, "dbc": dbc, "sfdr": sfdr, "spur_bin": spur_bin, "view": transistor_view(run)}


def step_inputs(run):
    folder = first_folder(run, "step", "step_waves.txt")
    say(f"reading {shown(folder / 'step_waves.txt')}")
    return {"name": folder.name, **read_step(folder), "view": transistor_view(run)}


# ---- Drawing -----------------------------------------------------------------------


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8, "axes.grid": True,
                         "grid.alpha": 0.3})
    return plt


def new_figure(title, label, where, source, columns=1, rows=1, **options):
    plt = pyplot()
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)
    figure.suptitle(title, fontsize=11, y=0.985)
    figure.text(0.5, 0.935, textwrap.shorten(label, 120), ha="center", fontsize=8.5, color="0.3")
    figure.text(0.5, 0.9, f"{where}. Source: {source}.", ha="center", fontsize=8.5, color="0.3")
    return figure, axes


def save(figure, folder, name):
    from PIL import Image

    # Store a palette image, which is a third of the size of a full-colour one
    path = folder / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    width, height = figure.get_size_inches() * DPI
    say(f"wrote {shown(path)} ({width:.0f} x {height:.0f} px, {path.stat().st_size / 1024:.0f} kB)")


def draw_dnl(data, label, folder):
    figure, (before, after) = new_figure("MSB-transition DNL before and after calibration", label,
                                         "Corners and samples as in the legend", f"{data['view']}, dnl bench",
                                         columns=2, sharey=True)
    figure.subplots_adjust(left=0.095, right=0.98, top=0.83, bottom=0.11, wspace=0.06)
    j = np.arange(1, MSB_COUNT + 1)
    markers = ("o", "s", "^", "D", "v")
    samples_seen = {}
    for name, table in data["runs"]:
        corner = corner_of(name)
        marker = markers[samples_seen.setdefault(corner, 0) % len(markers)]
        samples_seen[corner] += 1
        colour = corner_colour(name)
        for axes, column in ((before, "raw"), (after, "cal")):
            axes.plot(j, table[column], marker=marker, markersize=4, linewidth=0.8, color=colour,
                      label=describe(name))

    extent = max(1.0, max(np.abs(table["raw"]).max() for _, table in data["runs"]) * 1.1)
    for axes, title in ((before, "Before calibration (trim 16, every word at 32)"), (after, "After calibration")):
        axes.axhspan(-DNL_LIMIT, DNL_LIMIT, color="0.9", zorder=0)
        for level in (-DNL_LIMIT, DNL_LIMIT):
            axes.axhline(level, color="k", linestyle="--", linewidth=0.8)
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.set_title(title)
        axes.set_xlabel("MSB transition j (codes 64j - 1 to 64j)")
        axes.set_xticks(j)
        axes.set_ylim(-extent, extent)
    before.set_ylabel("DNL (LSB)")
    after.text(MSB_COUNT + 0.3, DNL_LIMIT, f"limit ±{DNL_LIMIT} LSB", ha="right", va="bottom", fontsize=8)
    after.legend(loc="lower left", ncol=2)
    save(figure, folder, "dnl_msb.png")


def draw_inl(data, label, folder):
    figure, axes = new_figure("Calibrated INL over 500 model dies", label, "Corners as in the legend",
                              "model, 500 seeded dies a corner")
    figure.subplots_adjust(left=0.09, right=0.97, top=0.83, bottom=0.11)
    largest = 0
    for name, dies in data["corners"]:
        inl = np.sort(dies["inl_cal"])
        share = 100 * np.arange(1, inl.size + 1) / inl.size
        passed = 100 * np.mean(dies["inl_cal"] <= INL_LIMIT)
        axes.step(inl, share, where="post", color=corner_colour(name), linewidth=1.2,
                  label=f"{describe(name)}: {passed:.1f} % within {INL_LIMIT} LSB, {dies['clip'].sum()} clipped")
        largest = max(largest, inl[-1])

    axes.axvline(INL_LIMIT, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(YIELD_LINE, color="k", linestyle=":", linewidth=0.8)
    axes.text(INL_LIMIT, 3, f" limit {INL_LIMIT} LSB", fontsize=8)
    axes.text(0.005, YIELD_LINE - 1, f"{YIELD_LINE} % of dies", va="top", fontsize=8)
    axes.set_xlim(0, max(1.0, 1.05 * largest))
    axes.set_ylim(0, 101)
    axes.set_xlabel("largest |INL| over codes 0 to 1023 after calibration (LSB)")
    axes.set_ylabel("dies at or below (%)")
    axes.legend(loc="center right")
    save(figure, folder, "inl_model.png")


def draw_tone(data, label, folder):
    figure, axes = new_figure(f"Spectrum of the 10.16 MHz tone, SFDR {data['sfdr']:.1f} dBc", label,
                              f"Corner {describe(data['name'])}", f"{data['view']}, tone bench")
    figure.subplots_adjust(left=0.09, right=0.97, top=0.83, bottom=0.11)
    bins = np.arange(1, SAMPLES // 2 + 1)
    megahertz = bins * CLOCK_HZ / SAMPLES / 1e6
    level = data["dbc"][1:]
    axes.vlines(megahertz, FLOOR_DBC, level, color="tab:blue", linewidth=1.2)
    axes.plot(megahertz, level, "o", color="tab:blue", markersize=2.5)

    # Mark the largest spur
    spur = data["spur_bin"]
    spur_level = data["dbc"][spur]
    spur_megahertz = spur * CLOCK_HZ / SAMPLES / 1e6
    axes.plot(spur_megahertz, spur_level, "o", markersize=8, markerfacecolor="none", color="tab:red")
    axes.axhline(spur_level, color="tab:red", linestyle=":", linewidth=0.8)
    right = spur_megahertz > CLOCK_HZ / 4e6
    axes.annotate(f"largest spur: bin {spur}, {spur_megahertz:.2f} MHz, {spur_level:.1f} dBc",
                  (spur_megahertz, spur_level), xytext=(-10 if right else 10, 12), textcoords="offset points",
                  ha="right" if right else "left", color="tab:red", fontsize=8.5)

    axes.set_xlim(0, CLOCK_HZ / 2e6)
    axes.set_ylim(max(FLOOR_DBC, min(level.min(), spur_level) - 15), 8)
    axes.set_xlabel(f"frequency (MHz), {SAMPLES} samples at 100 MS/s, no window, DC left out")
    axes.set_ylabel("power against the fundamental (dBc)")
    save(figure, folder, "tone_spectrum.png")


def draw_step(data, label, folder):
    figure, (upper, lower) = new_figure("Full-scale step, code 0 to 1023", label,
                                        f"Corner {describe(data['name'])}", f"{data['view']}, step bench", rows=2,
                                        sharex=True, gridspec_kw={"height_ratios": [1, 1.3]})
    figure.subplots_adjust(left=0.1, right=0.97, top=0.83, bottom=0.1, hspace=0.08)
    nanoseconds = data["time"] * 1e9
    upper.plot(nanoseconds, data["out"] * 1e3, color="tab:blue", linewidth=1)
    upper.set_ylabel("v(IOUTP) - v(IOUTN) (mV)")

    # Error in LSB against the final value and against the same phase 1 us later
    lsb = data["lsb"]
    lower.axhspan(-0.5, 0.5, color="0.85", zorder=0, label="±0.5 LSB band")
    lower.plot(nanoseconds, (data["out"] - data["final"]) / lsb, color="0.55", linewidth=0.8,
               label="output less its final value")
    lower.plot(nanoseconds, (data["out"] - data["later"]) / lsb, color="tab:blue", linewidth=1,
               label=f"output less itself {SETTLED_PERIODS} periods later")
    lower.set_ylim(-STEP_ZOOM_LSB, STEP_ZOOM_LSB)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("time from the latching clock edge (ns)")

    settle = data["settle"] * 1e9
    for axes in (upper, lower):
        axes.axvline(0, color="k", linewidth=0.8)
        axes.axvline(settle, color="tab:red", linestyle="--", linewidth=0.8)
        for edge in data["edges"][(data["edges"] > 0.1e-9) & (data["edges"] < STEP_AFTER)] * 1e9:
            axes.axvline(edge, color="0.6", linestyle=":", linewidth=0.6)
    lower.text(settle, -STEP_ZOOM_LSB * 0.9, f" settled in {settle:.2f} ns", color="tab:red", fontsize=8.5)
    lower.set_xlim(-STEP_BEFORE * 1e9, STEP_AFTER * 1e9)
    lower.legend(loc="upper right")
    save(figure, folder, "step_fullscale.png")


PLOTS = {
    "dnl_msb": (dnl_inputs, draw_dnl),
    "inl_model": (inl_inputs, draw_inl),
    "tone_spectrum": (tone_inputs, draw_tone),
    "step_fullscale": (step_inputs, draw_step),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="sign-off output folder, the one that holds spec/")
    parser.add_argument("label", help='the run, for example "CI run of commit 1234abc, schematic"')
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNG files (doc/ by default)")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"plots to make, of {', '.join(PLOTS)} (all by default)")
    options = parser.parse_intermixed_args(arguments)
    names = options.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]}, choose from {', '.join(PLOTS)}")
    run = options.run.resolve()

    # Read every input before drawing, so a run with a missing file leaves doc/ as it was
    try:
        if not options.label.strip():
            raise PlotError("the run label is empty: name the run, for example 'CI run of commit 1234abc, schematic'")
        if not (run / "spec").is_dir():
            raise PlotError(f"{shown(run / 'spec')} is missing: {shown(run)} is not a sign-off output folder")
        if not options.out.is_dir():
            raise PlotError(f"the output folder {options.out} is missing")
        inputs = {}
        for name in names:
            say(f"{name}: reading")
            inputs[name] = PLOTS[name][0](run)
        try:
            pyplot()
        except ImportError:
            raise PlotError("matplotlib is missing (python3 -m pip install matplotlib)") from None
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    for name in names:
        say(f"{name}: drawing")
        PLOTS[name][1](inputs[name], options.label.strip(), options.out)
    say(f"done, {len(names)} plots from {shown(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
