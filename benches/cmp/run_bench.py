#!/usr/bin/env python3
"""kuscal_cmp bench runner"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUN_ROOT = HERE / "run"
FIGURE = re.compile(r"^([A-Za-z][\w]*) = (\S+)\s*$")

# corners: model section, res/cap parameter files, supply, temperature
CORNERS = {
    "tt": ("tt", None, 1.8, 27),
    "ss": ("ss", "high", 1.62, -40),
    "ff": ("ff", "low", 1.98, 85),
    "tt_mm": ("tt_mm", None, 1.8, 27),
}

# jobs: deck, corner, seed range
JOBS = {
    "tb_tt": ("kuscal_cmp_tb.spice", "tt", None),
    "tb_ss": ("kuscal_cmp_tb.spice", "ss", None),
    "tb_ff": ("kuscal_cmp_tb.spice", "ff", None),
    "noise_tt": ("kuscal_cmp_noise.spice", "tt", None),
    "noise_ss": ("kuscal_cmp_noise.spice", "ss", None),
    "noise_ff": ("kuscal_cmp_noise.spice", "ff", None),
    "offset_tt_mm": ("kuscal_cmp_offset.spice", "tt_mm", (1, 20)),
}

RESOLVE_BUDGET_NS = 4.0
OFFSET_BUDGET_MV = 2.0
NOISE_BUDGET_UV = 200.0
DISABLED_SUPPLY_LIMIT_NA = 2000.0
PRECHARGE_LIMIT_UV = 50.0
DRIFT_LIMIT_UV = 50.0


def corner_text(corner, seeds):
    section, rescap, vdd, temp = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f'.lib "{pdk}/sky130.lib.spice" {section}']
    # Load the res/cap parameters after the library so that they replace
    # the nominal ones that every FET section brings along.
    if rescap:
        lines.append(f'.include "{pdk}/continuous/parameters_res_{rescap}.spice"')
        lines.append(f'.include "{pdk}/continuous/parameters_cap_{rescap}.spice"')
    lines.append(f".param vdd={vdd}")
    lines.append(f".temp {temp}")
    if seeds:
        lines.append(f".csparam seed_first={seeds[0]}")
        lines.append(f".csparam seed_last={seeds[1]}")
    return "\n".join(lines) + "\n"


def run_job(name):
    deck, corner, seeds = JOBS[name]
    folder = RUN_ROOT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_text(corner, seeds))
    print(f"[{name}] started: {deck} at {corner}", flush=True)
    start = time.time()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", str(Path("../..") / deck)],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT,
        )
    figures = read_figures(folder / "ngspice.log")
    print(f"[{name}] finished in {time.time() - start:.0f} s with "
          f"{len(figures)} figures (exit {result.returncode})", flush=True)
    return figures


def read_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def check(label, ok, text):
    print(f"check {label}: {'pass' if ok else 'MISS'} ({text})")
    return ok


def summarize(results):
    passed = failed = 0

    def count(ok):
        nonlocal passed, failed
        if ok:
            passed += 1
        else:
            failed += 1

    for corner in ("tt", "ss", "ff"):
        figures = results.get(f"tb_{corner}")
        if figures is None:
            continue
        print(f"\n== transient, {corner}")
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        wrong = 0
        for name, value in figures.items():
            if name.startswith("decision_"):
                expected = 1.0 if name.endswith("_pos") else 0.0
                wrong += value != expected
        decisions = sum(name.startswith("decision_") for name in figures)
        count(check(f"{corner} decisions", decisions == 8 and wrong == 0,
                    f"{decisions - wrong} of 8 right"))
        resolve = [v for n, v in figures.items() if n.startswith("resolve_ns_")]
        worst = max(resolve) if len(resolve) == 8 else math.inf
        print(f"resolve_ns_max_{corner} = {worst:g}")
        count(check(f"{corner} resolve", worst <= RESOLVE_BUDGET_NS,
                    f"{worst:.2f} ns of {RESOLVE_BUDGET_NS} ns"))
        residual = abs(figures.get("precharge_residual_uv", math.inf))
        count(check(f"{corner} precharge", residual <= PRECHARGE_LIMIT_UV,
                    f"{residual:.1f} uV of {PRECHARGE_LIMIT_UV} uV"))
        drift = [abs(v) for n, v in figures.items() if n.startswith("preamp_drift_uv_")]
        worst_drift = max(drift) if drift else math.inf
        count(check(f"{corner} preamp settled", worst_drift <= DRIFT_LIMIT_UV,
                    f"{worst_drift:.1f} uV moved in the last 2 ns"))
        leak = figures.get("supply_na_en0", math.inf)
        count(check(f"{corner} disabled supply", leak <= DISABLED_SUPPLY_LIMIT_NA,
                    f"{leak:.1f} nA"))

    for corner in ("tt", "ss", "ff"):
        figures = results.get(f"noise_{corner}")
        if figures is None:
            continue
        print(f"\n== noise, {corner}")
        for name, value in figures.items():
            print(f"{name} = {value:g}")
        noise = [v for n, v in figures.items() if n.startswith("input_noise_uv_")]
        worst = max(noise) if noise else math.inf
        count(check(f"{corner} noise", worst <= NOISE_BUDGET_UV,
                    f"{worst:.1f} uV rms of {NOISE_BUDGET_UV} uV"))

    offsets = []
    for name in [n for n in results if n.startswith("offset_")]:
        figures = results[name]
        offsets += [v for n, v in figures.items() if n.startswith("offset_mv_seed_")]
        for n, v in figures.items():
            if n == "offset_out_of_range_seed":
                print(f"offset_out_of_range_seed = {v:g}")
                offsets.append(math.inf)
    if offsets:
        print("\n== offset, tt_mm")
        finite = [v for v in offsets if math.isfinite(v)]
        mean = sum(finite) / len(finite)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in finite) / (len(finite) - 1))
        print(f"offset_seeds = {len(offsets)}")
        print(f"offset_mean_mv = {mean:.4f}")
        print(f"offset_sigma_mv = {sigma:.4f}")
        print(f"offset_3sigma_mv = {3 * sigma:.4f}")
        count(check("offset", len(finite) == len(offsets) and 3 * sigma <= OFFSET_BUDGET_MV,
                    f"3 sigma {3 * sigma:.2f} mV of {OFFSET_BUDGET_MV} mV"))

    print(f"\n{passed} passed, {failed} failed")
    return failed == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("jobs", nargs="*", help="jobs to run (default: all)")
    parser.add_argument("--summary", action="store_true",
                        help="only summarize the logs already in run/")
    parser.add_argument("--parallel", type=int, default=2)
    args = parser.parse_args()
    names = args.jobs or list(JOBS)
    unknown = [n for n in names if n not in JOBS]
    if unknown:
        parser.error(f"unknown jobs {unknown}, choose from {list(JOBS)}")

    if args.summary:
        results = {}
        for name in names:
            log = RUN_ROOT / name / "ngspice.log"
            if log.exists():
                results[name] = read_figures(log)
    else:
        with ThreadPoolExecutor(max_workers=args.parallel) as pool:
            results = dict(zip(names, pool.map(run_job, names)))
    return 0 if summarize(results) else 1


if __name__ == "__main__":
    sys.exit(main())
