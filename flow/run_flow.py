"""Run sial_ctrl through the kit's stock OpenROAD flow and time the routed block at the slow and fast corners."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
DESIGN = "sial_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns)\s*=\s*(\S+)\s*$", re.M)
GENERATED = ROOT / "cells" / "sial_ctrl.sp"
# instantiated in the RTL for the break-before-make gap, and kept by flow/dont_touch.tcl
KEPT_CELLS = ("sg13g2_dlygate4sd3_1", "sg13g2_dlhrq_1")

# OpenSTA reports an unconstrained design with a slack of about 1e30
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


# REPORT READERS
def read_slacks(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) >= LARGEST_SLACK_NS:
            raise FlowError(f"{name} = {value} means no constrained path")
        figures[name] = number
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise FlowError(f"no {name} in the timing log")
    return figures


def check_annotation(text):
    # a driver without extracted parasitics would be timed as an ideal net
    counts = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", text, re.M)
    if len(counts) != 2:
        raise FlowError("no parasitic annotation report in the timing log")
    if any(int(count) for count in counts):
        raise FlowError("some drivers have no parasitics from the routed layout")


def worst(figures_by_corner, name):
    if not figures_by_corner:
        raise FlowError(f"no corner gave {name}")
    return min(figures[name] for figures in figures_by_corner.values())


def count_route_violations(drc_report, route_metrics):
    """DRC markers left by the detailed router, plus nets that still break the antenna rule."""
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    markers = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type:"))

    try:
        metrics = json.loads(route_metrics.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {route_metrics}: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{route_metrics} has no count {key}")
        counts[key] = value

    # The router's own count and its marker file must agree, else one of them is stale.
    if counts["detailedroute__route__drc_errors"] != markers:
        raise FlowError(f"{drc_report} lists {markers} violations, the router counted "
                        f"{counts['detailedroute__route__drc_errors']}")
    return markers + counts["detailedroute__antenna__violating__nets"]


def kept_cells(generated, routed, masters=KEPT_CELLS):
    """Instances of each kept master in the generated SPICE netlist, which must all reach the routed
    Verilog netlist unchanged."""
    try:
        spice, verilog = generated.read_text(), routed.read_text()
    except OSError as error:
        raise FlowError(f"cannot read a netlist: {error}") from None
    counts = {}
    for master in masters:
        expected = len(re.findall(rf"^x\S*\s.*\s{re.escape(master)}\s*$", spice, re.M))
        found = len(re.findall(rf"^\s*{re.escape(master)}\s", verilog, re.M))
        if expected == 0:
            raise FlowError(f"{generated} holds no {master}")
        if found != expected:
            raise FlowError(f"the routed block holds {found} {master}, the generated netlist {expected}")
        counts[master] = found
    return counts


# STEPS
def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=log_path.parent)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed ({result.returncode}), see {log_path}")
    return log_path.read_text()


def run_flow(work, env):
    # ORFS reuses every result it finds, so a run always starts from an empty tree.
    for folder in ("objects", "results", "logs", "reports"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    run(command, work / "flow.log", env)


def time_corner(corner, results, work, env):
    liberty = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    corner_env = dict(env, CORNER_LIBERTY=str(liberty), ROUTED_ODB=str(results / "6_final.odb"),
                      ROUTED_SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "constraint.sdc"))
    for name in ("CORNER_LIBERTY", "ROUTED_ODB", "ROUTED_SPEF"):
        if not Path(corner_env[name]).is_file():
            raise FlowError(f"missing {corner_env[name]}")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "time_corner.tcl")]
    text = run(command, work / f"timing_{corner}.log", corner_env)
    if re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"openroad reported an error, see {work / f'timing_{corner}.log'}")
    check_annotation(text)
    return read_slacks(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"))
    args = parser.parse_args()
    work = args.out.resolve()
    work.mkdir(parents=True, exist_ok=True)

    if not os.environ.get("FLOW_HOME"):
        print("run_flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    env = dict(os.environ, TMPDIR="/tmp")

    try:
        run_flow(work, env)
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        slacks = {corner: time_corner(corner, results, work, env) for corner in CORNERS}
        violations = count_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        kept = kept_cells(GENERATED, results / "6_final.v")
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for corner, figures in slacks.items():
        print(f"{corner}: setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns")
    print(f"setup_slack_ns = {worst(slacks, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold_slack_ns'):.4f}")
    print(f"violations = {violations}")
    print("kept: " + ", ".join(f"{count} {master}" for master, count in kept.items()))
    print(f"layout: {results / '6_final.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
