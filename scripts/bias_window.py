#!/usr/bin/env python3
"""Measure the core's bias window: zin, func and startup with the reference resistor scaled."""

import argparse
import concurrent.futures
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from combinations import toml_corners  # noqa: E402
from crossings import commit, read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "bias_window"
BENCHES = ["zin", "func", "startup"]
FACTORS = [0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6]
REFERENCE = "xr1"
ZIN_AIM = 22.0

# CORNERS
# hot crossings at low supply, where the window was first measured, and the two CI extremes
CORNERS = {
    "ss_typ_85": {"process": "ss", "vdd": 1.08, "temp": 85},
    "fs_typ_85": {"process": "fs", "vdd": 1.08, "temp": 85},
    "ss_bcs_85": {"process": "ss", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_wcs_85": {"process": "ff", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "slow_cold": None,
    "fast_hot": None,
}

COPIED = ["cells", "benches", "signoff", "model", "trim", "flow", "scripts"]


def scaled_copy(factor):
    """A copy of the project under build/ whose reference resistor is 1/factor as long."""
    folder = OUT / f"b{factor:.2f}"
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    shutil.copytree(ROOT / "build" / "gds", folder / "build" / "gds")

    bias = folder / "cells" / "sial_bias.sp"
    lines = bias.read_text().splitlines()
    pattern = re.compile(rf"^({REFERENCE}\s.*\bl=)([0-9.]+)u\b")
    hits = 0
    for index, line in enumerate(lines):
        match = pattern.match(line)
        if match:
            length = float(match.group(2)) / factor
            lines[index] = pattern.sub(lambda m: f"{m.group(1)}{length:.4g}u", line)
            hits += 1
    if hits != 1:
        raise SystemExit(f"expected one {REFERENCE} line in sial_bias.sp, found {hits}")
    bias.write_text("\n".join(lines) + "\n")

    corners = [{"name": name, **corner} for name, corner in CORNERS.items() if corner is not None]
    (folder / "signoff" / "bias_window.toml").write_text(
        "\n".join(['include = "signoff/sial_front.toml"'] + toml_corners(corners)) + "\n")
    return folder


def run(folder, corner, cores):
    out = folder / "runs" / corner
    command = ["signoff", "sim", "signoff/bias_window.toml", *BENCHES, "--corner", corner,
               "--samples", "0", "-j", str(cores), "--out", str(out)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "runs" / f"{corner}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def figures(folder, corner, bench):
    return read_figures(folder / "runs" / corner / "spec", bench)


def point(folder, corner):
    """The figures that judge one point, nan where a bench printed nothing."""
    zin = figures(folder, corner, "zin").get("zin_ohm", [])
    func = figures(folder, corner, "func")
    startup = figures(folder, corner, "startup")
    ratios = [min(func.get(name, [float("nan")])) for name in
              ("ib1_vds_ratio", "m2_vds_ratio", "sp_sink_vds_ratio", "in_sink_vds_ratio",
               "m3_vds_ratio", "m4_vds_ratio", "m5_vds_ratio", "mirror_in_vds_ratio",
               "mirror_out_vds_ratio")]
    return {
        "bias": startup.get("bias_ratio", [float("nan")])[0],
        "zin": max(zin) if zin else float("nan"),
        "gain": func.get("gain", [float("nan")])[0],
        "overshoot": func.get("overshoot_pct", [float("nan")])[0],
        "headroom": min(ratios),
    }


def holds(values):
    return (values["zin"] <= ZIN_AIM and 0.95 <= values["gain"] <= 1.05
            and values["headroom"] >= 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--factors", default=",".join(str(f) for f in FACTORS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--parallel", type=int, default=3, help="signoff runs at once")
    parser.add_argument("--cores", type=int, default=1, help="cores for each run")
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args()

    factors = [float(text) for text in args.factors.split(",")]
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corners: {', '.join(unknown)}")

    folders = {factor: OUT / f"b{factor:.2f}" for factor in factors}
    OUT.mkdir(parents=True, exist_ok=True)
    made_on = commit(not args.report_only, OUT)
    if not args.report_only:
        for factor in factors:
            folders[factor] = scaled_copy(factor)
        jobs = [(factor, corner) for factor in factors for corner in corners]
        with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
            codes = pool.map(lambda job: run(folders[job[0]], job[1], args.cores), jobs)
            for (factor, corner), code in zip(jobs, codes):
                print(f"b={factor:.2f} {corner}: signoff sim exit {code}", flush=True)

    lines = [f"Run of {datetime.date.today().isoformat()} on commit {made_on}, `make bias-window` "
             f"(zin, func and startup, no mismatch, reference resistor scaled by 1/b).", "",
             "| Corner | b | Bias / tt | Zin worst (ohm) | func gain | Overshoot (%) | Least Vds/Vdsat | Holds |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        held = []
        for factor in factors:
            values = point(folders[factor], corner)
            good = holds(values)
            if good:
                held.append(values["bias"])
            lines.append(f"| {corner} | {factor:.2f} | {values['bias']:.3f} | {values['zin']:.1f} "
                         f"| {values['gain']:.4f} | {values['overshoot']:.1f} | {values['headroom']:.2f} "
                         f"| {'yes' if good else 'no'} |")
        span = f"{min(held):.3f} to {max(held):.3f}" if held else "none"
        print(f"{corner}: holds at bias {span} of tt")
    lines += ["", f"A point holds with Zin at most {ZIN_AIM:g} ohm dark and lit, func gain within 0.95 to "
              "1.05 and every current source printed by func at or above its Vdsat."]
    text = "\n".join(lines) + "\n"
    (OUT / "bias_window.md").write_text(text)
    print(text)
    (ROOT / "doc" / "bias_window_table.rst").write_text(rst_table(lines))
    return 0


def rst_table(lines):
    """The markdown table above as an RST csv-table for doc/crossings.rst."""
    rows = [line.strip("|").split("|") for line in lines if line.startswith("|") and not line.startswith("|---")]
    out = [".. generated by scripts/bias_window.py (make bias-window); the notes are in doc/crossings.rst", "",
           lines[0], "", ".. csv-table::", "   :header-rows: 1", ""]
    out += ["   " + ", ".join(f'"{cell.strip()}"' for cell in row) for row in rows]
    out += ["", lines[-1]]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.exit(main())
