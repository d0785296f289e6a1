"""Linearity yield, SFDR and SNR of 500 model dies"""

import re
import time

import numpy as np

from kuscal_bench import (
    COMPARISON_DROP,
    IDLE_COMPARATOR,
    LOAD_OHMS,
    PERIOD,
    SETTLE,
    UNIT,
    BenchError,
    Runs,
    command,
    run_ngspice,
)
from model.cells import MSB_COUNT, TRIM_TOP, Cells, CellSpread, TrimLaw, draw_cells
from model.dynamic import make_kernel, period_means
from model.measure import coherent_tone_codes, sfdr_dbc, snr_db
from model.population import (
    RESET_TRIM,
    linearity_yield,
    run_die,
    uncalibrated_msb_sigma,
)

DIES = 500
SEED = 1
COPIES = 24
COMPARATORS = 12

# Array gate order
MSB_GATES = range(0, 15)
ULSB_GATES = range(15, 22)
LLSB_GATES = range(22, 25)
DUMMY_GATE = 25
ARRAY_CELLS = 26
CALDAC_CELLS = 7

# Drain of a cell in conversion
CONVERSION_DROP = 0.05

# Comparator walk, as in the offset bench but from 2.8 mV below the flip
WINDOW_CURRENT = 100e-6
WINDOW_DIFFERENCE = 1.2e-6
STROBES = 32
FIRST_STROBE = 330.05e-9

# Tones
SAMPLES = 128
SFDR_BIN = 53
SNR_BIN = 13

NOISE_BAND = (10e3, 50e6)


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def read_printed(text, names):
    """Values that ngspice printed as 'name = value', in the order they were printed."""
    values = {name.lower(): [] for name in names}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w().\-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match[1].lower() in values:
            values[match[1].lower()].append(float(match[2]))
    return values


class Blocks:
    """Decks of single blocks through the corner's header and netlist."""

    def __init__(self, runs):
        self.runs = runs
        self.vdd = runs.vdd

    def run(self, name, body, control, mismatch, output=None):
        folder = self.runs.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* kuscal model {name} run", f'.include "{self.runs.header}"']

        # The inl_yield row runs once per corner without samples, so this deck
        # turns the kit's mismatch on itself; the header's fixed seed keeps
        # every run of it the same draw.
        if mismatch:
            lines.append(".param MC_MM_SWITCH=1")
        lines += [f'.include "{self.runs.netlist}"', *body, ".control", "set num_threads=1", *control,
                  ".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(lines) + "\n")
        started = time.time()
        text = run_ngspice(folder, name, output)
        print(f"{name}: ngspice took {time.time() - started:.0f} s", flush=True)
        return text, folder

    # Cell currents
    def cell_deck(self, copies, trims, drops):
        """Copies of bias, array and CALDAC with each cell stepped onto its own ammeter.

        Every copy has its own bias, so the mirrors' mismatch shows between
        copies. Trims lists the trim codes of a first sweep with L on AP.
        """
        vdd = self.vdd
        body = ["VDDA vdda 0 {vdd}", f"VDRAIN drain 0 {vdd - drops[0]:.4f}"]
        body += [f"VT{bit} t{bit} 0 {vdd * level:.4f}" for bit, level in enumerate(bits(RESET_TRIM, 5))]
        body += [f"VGP{k} gp{k} 0 0" for k in range(ARRAY_CELLS)]
        body += [f"VGN{k} gn{k} 0 {vdd:.4f}" for k in range(ARRAY_CELLS)]
        body += [f"VKP{k} kp{k} 0 0" for k in range(CALDAC_CELLS)]
        body += [f"VKN{k} kn{k} 0 {vdd:.4f}" for k in range(CALDAC_CELLS)]
        gates = " ".join(f"gp{k}" for k in range(ARRAY_CELLS)) + " " + " ".join(f"gn{k}" for k in range(ARRAY_CELLS))
        caldac_gates = " ".join(f"kp{k}" for k in range(CALDAC_CELLS)) + " " + " ".join(
            f"kn{k}" for k in range(CALDAC_CELLS))
        for copy in range(copies):
            body += [
                f"IREF{copy} vdda iref{copy} 50u",
                f"RIREF{copy} vdda iref{copy} 10Meg",
                f"XBIAS{copy} iref{copy} t0 t1 t2 t3 t4 vbm{copy} vbl{copy} vbc{copy} vdda 0 kuscal_bias",
                f"XARRAY{copy} ap{copy} drain vbm{copy} vbl{copy} vbc{copy} 0 {gates} kuscal_array",
                f"XCALDAC{copy} kap{copy} drain vbl{copy} vbc{copy} 0 {caldac_gates} kuscal_caldac",
                f"VAP{copy} drain ap{copy} 0",
                f"VKAP{copy} drain kap{copy} 0",
            ]
        meters = " ".join(f"i(vap{copy}) i(vkap{copy})" for copy in range(copies))

        def steer(kind, index, on):
            high, low = (vdd, 0.0) if on else (0.0, vdd)
            prefix = "G" if kind == "array" else "K"
            return [f"alter V{prefix}P{index} dc = {high:.4f}", f"alter V{prefix}N{index} dc = {low:.4f}"]

        # Skip the direct Newton attempt from zero, which fails on the cascoded
        # bias, and solve with KLU, which took 40 % off the 24-copy deck with
        # the same currents; gmin stepping gives the same point
        control = ["option noopiter", "option klu"]

        # Sweep the trim with L on AP
        if trims:
            control += sum((steer("array", k, True) for k in [*ULSB_GATES, *LLSB_GATES, DUMMY_GATE]), [])
            for trim in trims:
                control += [f"alter VT{bit} dc = {vdd * level:.4f}" for bit, level in enumerate(bits(trim, 5))]
                control += ["op", f"print {meters}"]
            control += sum((steer("array", k, False) for k in [*ULSB_GATES, *LLSB_GATES, DUMMY_GATE]), [])
            control += [f"alter VT{bit} dc = {vdd * level:.4f}" for bit, level in enumerate(bits(RESET_TRIM, 5))]

        # Step each cell onto AP alone, after a baseline of leakage
        for drop in drops:
            control += [f"alter VDRAIN dc = {vdd - drop:.4f}", "op", f"print {meters}"]
            for index in range(ARRAY_CELLS):
                control += steer("array", index, True)
                if index < CALDAC_CELLS:
                    control += steer("caldac", index, True)
                control += ["op", f"print {meters}"]
                control += steer("array", index, False)
                if index < CALDAC_CELLS:
                    control += steer("caldac", index, False)
        return body, control

    def cells(self, name, copies, trims, drops, mismatch):
        """Array and CALDAC currents: arrays [drop][copy][cell], and L per trim code."""
        body, control = self.cell_deck(copies, trims, drops)
        text, _ = self.run(name, body, control, mismatch)
        names = [f"i(vap{copy})" for copy in range(copies)] + [f"i(vkap{copy})" for copy in range(copies)]
        printed = read_printed(text, names)
        points = len(trims) + len(drops) * (ARRAY_CELLS + 1)
        for vector, values in printed.items():
            if len(values) != points:
                raise BenchError(f"{name}: {vector} was printed {len(values)} times, not {points}")
        array = np.array([printed[f"i(vap{copy})"] for copy in range(copies)])
        caldac = np.array([printed[f"i(vkap{copy})"] for copy in range(copies)])

        law = array[:, : len(trims)]
        array, caldac = array[:, len(trims):], caldac[:, len(trims):]
        array_cells, caldac_cells = [], []
        for index in range(len(drops)):
            block = slice(index * (ARRAY_CELLS + 1), (index + 1) * (ARRAY_CELLS + 1))
            baseline = array[:, block][:, :1]
            array_cells.append(array[:, block][:, 1:] - baseline)
            caldac_cells.append(caldac[:, block][:, 1:CALDAC_CELLS + 1] - caldac[:, block][:, :1])
        array_cells, caldac_cells = np.array(array_cells), np.array(caldac_cells)
        if min(array_cells.min(), caldac_cells.min(), law.min() if trims else 1) <= 0:
            raise BenchError(f"{name}: a cell current is not positive")
        return array_cells, caldac_cells, law

    # Comparator
    def comparator(self, copies):
        """Offset walks of seeded comparators and the integrators' volts per ampere."""
        vdd, rise = self.vdd, 100e-12
        ramp = 1.3e-6
        body = [
            "VDD vdd 0 {vdd}",
            f"VPRE pre_drive 0 pwl(0 {vdd} 10n {vdd} {10e-9 + rise} 0)",
            f"VSELA sela_drive 0 pwl(0 0 10n 0 {10e-9 + rise} {vdd} 160n {vdd} {160e-9 + rise} 0)",
            f"VSELB selb_drive 0 pwl(0 0 170n 0 {170e-9 + rise} {vdd})",
            f"VSTB stb_drive 0 pulse(0 {vdd} 330n {rise} {rise} {5e-9 - rise} 10n)",
        ]
        ib = WINDOW_CURRENT - WINDOW_DIFFERENCE
        for copy in range(copies):
            body += [
                f"RPRE{copy} pre_drive pre{copy} 100",
                f"RSELA{copy} sela_drive sela{copy} 100",
                f"RSELB{copy} selb_drive selb{copy} 100",
                f"RSTB{copy} stb_drive stb{copy} 100",
                f"REN{copy} vdd en{copy} 100",
                f"CDAC{copy} calbus{copy} 0 500f",
                f"IBA{copy} calbus{copy} 0 pwl(0 0 10n 0 {10e-9 + rise} {WINDOW_CURRENT} 160n {WINDOW_CURRENT} "
                f"{160e-9 + rise} 0)",
                f"IBB{copy} calbus{copy} 0 pwl(0 0 170n 0 {170e-9 + rise} {ib} 320n {ib} {320e-9 + rise} {ramp})",
                f"CLOAD{copy} cmp{copy} 0 20f",
                f"XCMP{copy} calbus{copy} sela{copy} selb{copy} pre{copy} stb{copy} en{copy} cmp{copy} vdd 0 kuscal_cmp",
                f".ic v(xcmp{copy}.q)={vdd} v(xcmp{copy}.qn)=0",
            ]
        body.append(".option method=gear reltol=1e-4")
        saved = " ".join(f"v(xcmp{copy}.inta) v(xcmp{copy}.intb) v(cmp{copy})" for copy in range(copies))
        stop = FIRST_STROBE + (STROBES + 1) * PERIOD
        control = [f"save {saved}", f"tran 0.5n {stop:.4g}", f"wrdata comparators.txt {saved}"]
        _, folder = self.run("comparators", body, control, True, "comparators.txt")

        data = np.loadtxt(folder / "comparators.txt", ndmin=2)
        if data.shape[1] != 6 * copies:
            raise BenchError("comparators: comparators.txt does not hold the saved vectors")
        time_axis = data[:, 0]
        offsets, gains = [], []
        for copy in range(copies):
            inta, intb, out = (data[:, 6 * copy + 2 * k + 1] for k in range(3))
            strobes = FIRST_STROBE + PERIOD * np.arange(STROBES)
            inputs = np.interp(strobes, time_axis, inta - intb)
            decisions = np.interp(strobes + 4e-9, time_axis, out) > vdd / 2
            flips = np.flatnonzero(decisions[:-1] != decisions[1:])
            if len(flips) != 1 or not decisions[0]:
                raise BenchError(f"comparator {copy}: {len(flips)} flips in the offset walk, not one from 1 to 0")
            first = flips[0] + 1
            offsets.append((inputs[first] + inputs[first - 1]) / 2)

            # Window A's drop for the bench's 100 uA
            drop = np.interp(9e-9, time_axis, inta) - np.interp(165e-9, time_axis, inta)
            gains.append(drop / WINDOW_CURRENT)
        return np.array(offsets), float(np.mean(gains))

    def comparator_noise(self):
        """Preamp input noise of the nominal comparator, from .noise."""
        vdd = self.vdd
        body = [
            *IDLE_COMPARATOR,
            f"VLEVEL xcmp.intb 0 {vdd - 0.2:.4f}",
            "VIN xcmp.inta xcmp.intb dc 0 ac 1",
        ]
        control = [
            "op",
            "noise v(xcmp.d2a,xcmp.d2b) vin dec 20 1k 10g",
            "setplot noise1",
            "let gain = onoise_spectrum[0]/inoise_spectrum[0]",
            "setplot noise2",
            "let input_noise_v = onoise_total/noise1.gain",
            "print input_noise_v",
        ]
        return self.printed_noise("comparator_noise", body, control, "input_noise_v")

    def output_noise(self):
        """Differential output noise current at mid-scale, from .noise."""
        vdd = self.vdd
        on = set(range(8)) | {21}
        gates = [f"VG{k} g{k} 0 {vdd if k in on else 0:.4f}" for k in range(ARRAY_CELLS)]
        gates += [f"VGB{k} gb{k} 0 {0 if k in on else vdd:.4f}" for k in range(ARRAY_CELLS)]
        caldac_on = {5}
        gates += [f"VK{k} k{k} 0 {vdd if k in caldac_on else 0:.4f}" for k in range(CALDAC_CELLS)]
        gates += [f"VKB{k} kb{k} 0 {0 if k in caldac_on else vdd:.4f}" for k in range(CALDAC_CELLS)]
        body = [
            "VDDA vdda 0 {vdd}",
            "IREF vdda iref dc 50u ac 1", "RIREF vdda iref 10Meg", "CIREF iref 0 1p",
            "RLOADP vdda ioutp 50", "CLOADP ioutp 0 1p",
            "RLOADN vdda ioutn 50", "CLOADN ioutn 0 1p",
            *gates,
            *[f"VT{bit} t{bit} 0 {vdd * level:.4f}" for bit, level in enumerate(bits(RESET_TRIM, 5))],
            "VCAL cal 0 0",
            "XBIAS iref t0 t1 t2 t3 t4 vbm vbl vbc vdda 0 kuscal_bias",
            "XARRAY ap an vbm vbl vbc 0 " + " ".join(f"g{k}" for k in range(ARRAY_CELLS)) + " "
            + " ".join(f"gb{k}" for k in range(ARRAY_CELLS)) + " kuscal_array",
            "XCALDAC ap an vbl vbc 0 " + " ".join(f"k{k}" for k in range(CALDAC_CELLS)) + " "
            + " ".join(f"kb{k}" for k in range(CALDAC_CELLS)) + " kuscal_caldac",
            "XROUTE ap an ioutp ioutn calbus cal vdda 0 kuscal_route",
            # The comparator's idle switch holds CALBUS at VDD in conversion; a
            # resistor stands in for it, because the comparator's latches have
            # no single operating point for .noise to start from
            "RCALBUS calbus vdda 10k",
        ]
        low, high = NOISE_BAND
        control = [
            "op",
            f"noise v(ioutp,ioutn) iref dec 20 {low:g} {high:g}",
            "setplot noise2",
            f"let output_noise_a = onoise_total/{LOAD_OHMS}",
            "print output_noise_a",
        ]
        return self.printed_noise("output_noise", body, control, "output_noise_a")

    def printed_noise(self, name, body, control, figure):
        """Run a nominal .noise deck and return the one positive figure it prints."""
        text, _ = self.run(name, body, control, False)
        value = read_printed(text, [figure])[figure]
        if len(value) != 1 or not value[0] > 0:
            raise BenchError(f"{name}: no {figure} was printed")
        return value[0]


def cells_of(array, caldac, law):
    """One die's Cells from its array and CALDAC currents at the reset trim."""
    table = law / law[RESET_TRIM]
    if np.any(np.diff(table) <= 0):
        raise BenchError("the nominal trim law is not monotonic")
    return Cells(msb=array[list(MSB_GATES)], ulsb=array[list(ULSB_GATES)], llsb=array[list(LLSB_GATES)],
                 dummy=array[DUMMY_GATE], caldac=caldac[:6], rounding=caldac[6],
                 trim_law=TrimLaw.measured(table))


def spread_of(array, caldac):
    """Relative sigma of each cell kind over seeded copies [copy][cell].

    MSB and ULSB cells are referred to their own copy's mean of the same
    kind. A lone VBL cell is referred to its copy's L, so the copy's bias
    mismatch stays out of it. The spread of the copies' MSB mean against L,
    less what the cells themselves explain, is the bias term.
    """
    lower_gates = [*ULSB_GATES, *LLSB_GATES, DUMMY_GATE]
    lower = array[:, lower_gates].sum(axis=1)
    vbl_factor = lower / lower.mean()

    def within(currents):
        deviation = currents / currents.mean(axis=1, keepdims=True) - 1
        return float(np.sqrt((deviation**2).sum() / (deviation.size - len(currents))))

    def against_lower(currents):
        referred = currents / vbl_factor[:, None]
        return (referred / referred.mean(axis=0) - 1).std(axis=0, ddof=1)

    msb_sigma = within(array[:, list(MSB_GATES)])
    ulsb_sigma = within(array[:, list(ULSB_GATES)])
    llsb_sigma = against_lower(array[:, list(LLSB_GATES)])
    dummy_sigma = float(against_lower(array[:, [DUMMY_GATE]])[0])
    caldac_sigma = against_lower(caldac)

    # Bias term from the copies' MSB-to-L ratio
    nominal_lower = array[:, lower_gates].mean(axis=0)
    sigmas = np.concatenate(([ulsb_sigma] * len(ULSB_GATES), llsb_sigma, [dummy_sigma]))
    lower_variance = float(((nominal_lower * sigmas) ** 2).sum() / nominal_lower.sum() ** 2)
    ratio = array[:, list(MSB_GATES)].mean(axis=1) / lower
    ratio_variance = float((ratio / ratio.mean()).var(ddof=1))
    bias_sigma = float(np.sqrt(max(0.0, ratio_variance - msb_sigma**2 / MSB_COUNT - lower_variance)))
    return CellSpread(msb_sigma, ulsb_sigma, llsb_sigma, dummy_sigma, caldac_sigma[:6], float(caldac_sigma[6]),
                      bias_sigma)


def step_kernel(runs):
    """Clock-period shares of a full-scale step up and down on the whole DAC."""
    sequence = SETTLE + ["code 0 6 low", "code 1023 8 high", "code 0 8 back"]
    log, waves = runs.run("step", sequence, ["i(vloadp)", "i(vloadn)"])

    def period(label, index):
        _, first_edge, _ = log.codes[label]
        start = first_edge + (1.5 + index) * PERIOD
        return (waves.average("i(vloadp)", start, start + PERIOD)
                - waves.average("i(vloadn)", start, start + PERIOD))

    periods = range(-1, 5)
    low, high, back = period("low", 3), period("high", 6), period("back", 6)
    rise = [(period("high", k) - low) / (high - low) for k in periods]
    fall = [(high - period("back", k)) / (high - back) for k in periods]
    print("step: share of the step in each period from -1: rise " + " ".join(f"{v:.5f}" for v in rise)
          + ", fall " + " ".join(f"{v:.5f}" for v in fall), flush=True)
    try:
        return make_kernel(periods[0], rise, fall)
    except ValueError as error:
        raise BenchError(f"step: {error}") from None


def main():
    runs = Runs()
    blocks = Blocks(runs)

    # Nominal die: trim law, cells at both drains
    array, caldac, law = blocks.cells("nominal", 1, list(range(TRIM_TOP + 1)),
                                      [CONVERSION_DROP, COMPARISON_DROP], False)
    nominal = cells_of(array[0, 0], caldac[0, 0], law[0])
    compared = cells_of(array[1, 0], caldac[1, 0], law[0])
    ratios = {name: float(np.mean(getattr(compared, name)) / np.mean(getattr(nominal, name)))
              for name in ("msb", "ulsb", "llsb", "dummy", "caldac", "rounding")}
    table = nominal.trim_law.table
    print(f"nominal: msb {nominal.msb.mean() / UNIT:.3f} I_u, L {nominal.reference(RESET_TRIM) / UNIT:.3f} I_u "
          f"at trim {RESET_TRIM}, trim steps {100 * np.diff(table).min():.3f} to {100 * np.diff(table).max():.3f} % "
          f"of L, range {table[0]:.4f} to {table[-1]:.4f}", flush=True)
    print("nominal: caldac / I_u " + " ".join(f"{value / UNIT:.4f}" for value in nominal.caldac)
          + f", rounding {nominal.rounding / UNIT:.4f}", flush=True)
    print("nominal: comparison drain against conversion drain "
          + " ".join(f"{name} {value:.5f}" for name, value in ratios.items()), flush=True)

    # Seeded copies: sigma of each cell kind
    array, caldac, _ = blocks.cells("mismatch", COPIES, [], [CONVERSION_DROP], True)
    spread = spread_of(array[0], caldac[0])
    print(f"mismatch over {COPIES} copies: sigma(I)/I msb {100 * spread.msb:.3f} %, ulsb {100 * spread.ulsb:.3f} %, "
          f"llsb " + " ".join(f"{100 * value:.3f}" for value in spread.llsb)
          + f" %, dummy {100 * spread.dummy:.3f} %, caldac " + " ".join(f"{100 * value:.3f}" for value in spread.caldac)
          + f" %, rounding {100 * spread.rounding:.3f} %, bias {100 * spread.bias:.3f} %", flush=True)

    # Comparator offset and noise, as currents into a window
    offsets, gain = blocks.comparator(COMPARATORS)
    noise_v = blocks.comparator_noise()
    offset_mean, offset_sigma = float(offsets.mean()), float(offsets.std(ddof=1))
    step_v = gain * nominal.caldac[0]
    print(f"comparator: offset {1e3 * offset_mean:+.3f} mV mean, {1e3 * offset_sigma:.3f} mV sigma over "
          f"{COMPARATORS} copies; {gain * 1e-6 * 1e3:.3f} mV per uA of window current "
          f"({1e3 * step_v:.3f} mV a CALDAC step); input noise {1e6 * noise_v:.1f} uV rms, an estimate from .noise",
          flush=True)

    # Output noise and the full-scale step
    output_noise = blocks.output_noise()
    print(f"output noise: {1e9 * output_noise:.2f} nA rms differential, {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz, "
          "an estimate from .noise, because ngspice's devices are silent in transient", flush=True)
    kernel = step_kernel(runs)

    # Seeded dies through the logic's searches
    print(f"dies: {DIES} seeded dies through the trim and word searches", flush=True)
    generator = np.random.default_rng(SEED)
    sfdr_codes = coherent_tone_codes(SAMPLES, SFDR_BIN)
    snr_codes = coherent_tone_codes(SAMPLES, SNR_BIN)
    rows = []
    for die in range(DIES):
        cells = draw_cells(nominal, spread, generator)
        offset = (offset_mean + offset_sigma * generator.standard_normal()) / gain
        result = run_die(cells, ratios, offset, noise_v / gain, SEED + die)
        sfdr = sfdr_dbc(period_means(cells, result.trim, result.words, sfdr_codes, kernel), SFDR_BIN)
        snr = snr_db(period_means(cells, result.trim, result.words, snr_codes, kernel), SNR_BIN,
                     noise_variance=output_noise**2)
        rows.append((die, result.inl_raw, result.inl_cal, result.dnl_cal, int(result.clip), result.trim, sfdr, snr))
        if (die + 1) % 100 == 0:
            print(f"dies: {die + 1} of {DIES}", flush=True)
    rows = np.array(rows)
    np.savetxt(runs.folder / "model_dies.txt", rows[:, :5], fmt=["%d", "%.5f", "%.5f", "%.5f", "%d"],
               header=f"die inl_raw_lsb inl_cal_lsb dnl_cal_lsb clip, model at {runs.corner}, seed {SEED}")
    _, inl_raw, inl_cal, dnl_cal, clip, trims, sfdr41, snr = rows.T

    # Uncalibrated design of the same yield
    both = linearity_yield(inl_cal, dnl_cal)
    target = min(both, 99.0)
    sigma = uncalibrated_msb_sigma(spread, target, DIES, SEED)
    area_ratio = (spread.msb / sigma) ** 2
    print(f"area: an uncalibrated design needs msb sigma(I)/I {100 * sigma:.3f} % for {target:.1f} % INL and DNL "
          f"yield, against {100 * spread.msb:.3f} % here", flush=True)

    print(f"trims: {int(trims.min())} to {int(trims.max())}, median {np.median(trims):.0f}")
    print(f"inl_raw_median_lsb = {np.median(inl_raw):.4f}")
    print(f"inl_cal_median_lsb = {np.median(inl_cal):.4f}")
    print(f"inl_cal_p95_lsb = {np.percentile(inl_cal, 95):.4f}")
    print(f"dnl_cal_median_lsb = {np.median(dnl_cal):.4f}")
    print(f"dnl_cal_p95_lsb = {np.percentile(dnl_cal, 95):.4f}")
    print(f"dnl_cal_max_lsb = {dnl_cal.max():.4f}")
    print(f"clip_rate_pct = {100 * clip.mean():.2f}")
    print(f"inl_dnl_yield_pct = {both:.2f}")
    print(f"msb_area_ratio = {area_ratio:.2f}")
    print(f"sigma_msb_pct = {100 * spread.msb:.4f}")
    print(f"sfdr41_median_dbc = {np.median(sfdr41):.2f}")
    print(f"snr_median_db = {np.median(snr):.2f}")
    print(f"output_noise_na = {1e9 * output_noise:.3f}")

    # Figures of the rows: 95 % of dies reach sfdr41 and snr
    print(f"sfdr41_dbc = {np.percentile(sfdr41, 5):.2f}")
    print(f"snr_db = {np.percentile(snr, 5):.2f}")
    print(f"inl_yield_pct = {linearity_yield(inl_cal):.2f}")


if __name__ == "__main__":
    command(main, "model")
