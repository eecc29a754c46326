"""Run each block's short benches and func at every combination of the operating range."""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["zin", "gain", "loops", "startup", "func"]
OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "crossings.toml"

sys.path.insert(0, str(ROOT / "scripts"))
from combinations import operating_range, toml_corners  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$", re.IGNORECASE)

# extra figures beside the rows: (bench, figure, heading, worst is the least, target low, target high)
EXTRAS = [
    ("zin", "zin_inp_lit_ohm", "Zin lit (ohm)", False, None, 22),
    ("startup", "bias_ratio", "bias / tt", None, 0.75, 1.4),
    ("func", "m2_vds_ratio", "M2 Vds/Vdsat", True, 1.5, None),
    ("func", "m5_vds_ratio", "M5 Vds/Vdsat", True, 1.0, None),
    ("func", "overshoot_pct", "overshoot (%)", False, None, 10),
]


def write_configuration():
    combinations = operating_range()
    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(['include = "signoff/sial_front.toml"'] + toml_corners(combinations)) + "\n")
    return [entry["name"] for entry in combinations]


def run(corner, cores):
    folder = OUT / corner
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    return corner, result.returncode


def row_status(corner):
    # the Status column of signoff's own table for this corner
    table = OUT / corner / "spec" / "table.md"
    if not table.exists():
        raise SystemExit(f"no table for {corner}: see {OUT / (corner + '.log')}")
    status = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = (cells[2], cells[7])
    return status


def read_figures(spec_folder, bench):
    """Every 'name = number' line that the bench's runs under a signoff spec folder printed."""
    values = {}
    for log in (spec_folder / bench).glob("*/run.log"):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def figures(corner, bench):
    return read_figures(OUT / corner / "spec", bench)


def worst(values, least):
    if not values:
        return "not printed"
    if least is None:
        return f"{min(values):.3g} to {max(values):.3g}"
    return f"{(min(values) if least else max(values)):.3g}"


def commit(record, folder=OUT):
    """The commit the runs were made on, kept beside them for a later --report-only."""
    stamp = folder / "commit.txt"
    if record:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        stamp.write_text((result.stdout.strip() or "unknown") + "\n")
    return stamp.read_text().strip() if stamp.exists() else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=3, help="corners run at once")
    parser.add_argument("--cores", type=int, default=2, help="cores for each corner")
    parser.add_argument("--corners", help="a comma-separated subset of the combinations")
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args()

    names = write_configuration()
    if args.corners:
        wanted = args.corners.split(",")
        unknown = sorted(set(wanted) - set(names))
        if unknown:
            raise SystemExit(f"not a combination of the operating range: {', '.join(unknown)}")
        names = wanted
    made_on = commit(not args.report_only)
    if not args.report_only:
        with concurrent.futures.ThreadPoolExecutor(args.parallel) as pool:
            for corner, code in pool.map(lambda name: run(name, args.cores), names):
                print(f"{corner}: signoff sim exit {code}")

    with open(ROOT / "signoff" / "sial_front.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    # rows that the specification states at named corners only are left out here
    about = {spec["about"]: spec["name"] for spec in specs if "corners" not in spec}

    rows = {}
    extras = {}
    missed = []
    for corner in names:
        for text, (value, status) in row_status(corner).items():
            if text in about:
                rows.setdefault(about[text], {})[corner] = (value, status)
        extras[corner] = {}
        for bench, figure, heading, least, low, high in EXTRAS:
            values = figures(corner, bench).get(figure, [])
            text = worst(values, least)
            if not values or (low is not None and min(values) < low) or (high is not None and max(values) > high):
                text += " (off target)"
                missed.append(f"{corner}: {figure} {text}")
            extras[corner][heading] = text

    lines = [".. generated by scripts/crossings.py (make crossings); the notes are in doc/crossings.rst", "",
             f"Run of {datetime.date.today().isoformat()} on commit {made_on}, `make crossings` "
             f"({', '.join(BENCHES)}, no mismatch, {len(names)} combinations).", ""]
    header = ["Corner"] + list(rows) + [extra[2] for extra in EXTRAS]
    table = [header]
    for corner in names:
        line = [corner]
        for row in rows:
            value, status = rows[row].get(corner, ("not run", ""))
            mark = "" if status.startswith("met") else " (missed)"
            if mark:
                missed.append(f"{corner}: {row} {value} ({status})")
            line.append(value + mark)
        line += [extras[corner][extra[2]] for extra in EXTRAS]
        table.append(line)
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for line in table:
        lines.append("   * - " + line[0])
        lines += [f"     - {cell}" for cell in line[1:]]
    lines += [""]
    lines += ["Misses:", ""] + [f"- {miss}" for miss in missed] if missed else ["Every row and target holds at every crossing."]
    (ROOT / "doc" / "crossings_table.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(missed) if missed else "every row holds")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
